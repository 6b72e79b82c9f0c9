// Reset test of the mode controller from unknown inputs and an unknown state.
`timescale 1ns / 1ps   // kisrail_ctrl has none of its own and takes this one

module kisrail_ctrl_reset_tb;

  localparam int COPIES = 4;
  localparam time PERIOD = 20ns;

  logic [COPIES-1:0] clk, rst_n, por_n;
  logic [1:0]        tm [COPIES];
  logic [3:0]        controls [COPIES];
  logic              running;
  int                x_outputs = 0;
  int                x_checks = 0;
  int                seed = 7;

  // Each copy starts from power-up with its own inputs:
  //   0  RST_N low, POR_N, CLK and TM unknown
  //   1  POR_N low, RST_N, CLK and TM unknown
  //   2  both low, clock running and TM changing during reset
  //   3  inputs at random values and clock running before reset, then RST_N low
  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    kisrail_ctrl dut (
      .clk        (clk[copy]),
      .rst_n      (rst_n[copy]),
      .por_n      (por_n[copy]),
      .tm         (tm[copy]),
      .sel_sense  (controls[copy][3]),
      .sel_short  (controls[copy][2]),
      .sel_inject (controls[copy][1]),
      .inj_en     (controls[copy][0])
    );
  end

  task automatic count_unknown(input string when);
    for (int copy = 0; copy < COPIES; copy++)
      for (int bit_index = 0; bit_index < 4; bit_index++) begin
        logic value;
        value = controls[copy][bit_index];
        x_checks++;
        // Icarus read $isunknown of this bit select as true for a 0, so both levels are compared.
        if (value !== 1'b0 && value !== 1'b1) begin
          x_outputs++;
          $display("copy %0d output %0d is %b %s at %0t", copy, bit_index, value, when, $time);
        end
      end
  endtask

  // CLOCK OF COPIES 2 AND 3
  initial running = 1'b0;
  always begin
    #(PERIOD / 2);
    if (running) begin
      clk[2] = ~clk[2];
      clk[3] = ~clk[3];
    end
  end

  initial begin
    // POWER-UP
    clk = 'x;
    rst_n = 'x;
    por_n = 'x;
    for (int copy = 0; copy < COPIES; copy++) tm[copy] = 'x;
    clk[2] = 1'b0;
    clk[3] = 1'b0;
    rst_n[3] = 1'b1;
    por_n[3] = 1'b1;
    tm[3] = 2'($urandom(seed));
    running = 1'b1;
    repeat (8) begin
      #(PERIOD);
      tm[3] = 2'($urandom);
    end

    // RESET ASSERTED
    rst_n[0] = 1'b0;
    por_n[1] = 1'b0;
    rst_n[2] = 1'b0;
    por_n[2] = 1'b0;
    rst_n[3] = 1'b0;
    repeat (6) begin
      #(PERIOD);
      tm[2] = 2'($urandom);
      tm[3] = 2'($urandom);
      count_unknown("in reset");
    end

    // RESET RELEASED, CLOCK RUNNING
    running = 1'b0;
    #(PERIOD);
    for (int copy = 0; copy < COPIES; copy++) begin
      clk[copy] = 1'b0;
      tm[copy] = 2'b00;
    end
    #(PERIOD);
    rst_n = '1;
    por_n = '1;
    #(PERIOD);
    count_unknown("after release");
    for (int step = 0; step < 32; step++) begin
      if (step % 8 == 0)
        for (int copy = 0; copy < COPIES; copy++) tm[copy] = 2'(step / 8 + copy);
      #(PERIOD / 2) clk = '1;
      #(PERIOD / 2) clk = '0;
      count_unknown("with the clock running");
    end

    $display("x_checks = %0d", x_checks);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
