// Mode controller that selects the reference of the sense OTA with a break between modes.
module kisrail_ctrl (
  input  logic       clk,
  input  logic       rst_n,       // RST_N pin, asynchronous
  input  logic       por_n,       // low while VDDD is not yet valid
  input  logic [1:0] tm,          // 00 sense, 01 short, 10 inject, 11 sense
  output logic       sel_sense,
  output logic       sel_short,
  output logic       sel_inject,
  output logic       inj_en
);

  localparam logic [1:0] SENSE  = 2'b00;
  localparam logic [1:0] SHORT  = 2'b01;
  localparam logic [1:0] INJECT = 2'b10;
  localparam logic [1:0] GAP    = 2'd2;   // clock periods with every select low

  logic       reset_n;
  logic [1:0] tm_meta, tm_sync;
  logic [1:0] request, current, target;
  logic [1:0] gap;

  assign reset_n = rst_n & por_n;

  // TM SYNCHRONISER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tm_meta <= SENSE;
      tm_sync <= SENSE;
    end else begin
      tm_meta <= tm;
      tm_sync <= tm_meta;
    end
  end

  assign request = (tm_sync == 2'b11) ? SENSE : tm_sync;

  // MODE SEQUENCE
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      current    <= SENSE;
      target     <= SENSE;
      gap        <= '0;
      sel_sense  <= 1'b1;
      sel_short  <= 1'b0;
      sel_inject <= 1'b0;
      inj_en     <= 1'b0;
    end else if (gap != '0) begin
      gap <= gap - 2'd1;
      if (gap == 2'd1) begin
        current    <= target;
        sel_sense  <= (target == SENSE);
        sel_short  <= (target == SHORT);
        sel_inject <= (target == INJECT);
        inj_en     <= (target == INJECT);
      end
    end else if (request != current) begin
      target     <= request;
      gap        <= GAP;
      sel_sense  <= 1'b0;
      sel_short  <= 1'b0;
      sel_inject <= 1'b0;
      // The test current starts with the break on entry and stops only after it on exit.
      inj_en     <= (request == INJECT) || (current == INJECT);
    end
  end

endmodule
