// Mode controller on one input and one output vector, for co-simulation in ngspice.
`timescale 1ns / 1ps   // kisrail_ctrl has none of its own and takes this one

module kisrail_ctrl_cosim (
  input  logic [4:0] pins,      // clk, rst_n, por_n, tm[1:0]
  output logic [3:0] controls   // sel_sense, sel_short, sel_inject, inj_en
);

  kisrail_ctrl ctrl (
    .clk        (pins[4]),
    .rst_n      (pins[3]),
    .por_n      (pins[2]),
    .tm         (pins[1:0]),
    .sel_sense  (controls[3]),
    .sel_short  (controls[2]),
    .sel_inject (controls[1]),
    .inj_en     (controls[0])
  );

endmodule
