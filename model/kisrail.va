// Behavioural model of the Kisrail channel, fitted from block simulations.
`include "constants.vams"
`include "disciplines.vams"

module kisrail_model(VDD, VSS, INP, INN, VREF, OUT, SEL_SENSE, SEL_SHORT, SEL_INJECT, INJ_EN);
  inout VDD, VSS, INP, INN, VREF, OUT;
  input SEL_SENSE, SEL_SHORT, SEL_INJECT, INJ_EN;
  electrical VDD, VSS, INP, INN, VREF, OUT, SEL_SENSE, SEL_SHORT, SEL_INJECT, INJ_EN;
  electrical refin, settled;

  // TRANSFER
  parameter real gain = 20.0;             // V/V, OUT - VREF against the input
  parameter real offset = 0.0;            // V, input-referred at zero current
  parameter real pole = 1.0e6 from (0:inf);   // Hz, the channel's one pole
  parameter real test_voltage = 25.0e-3;  // V across Rtest with the test current on

  // REJECTION
  // Input-referred error per volt of rail or supply at DC, signed, rising at the zero.
  parameter real rail_error = 1.0e-5;
  parameter real rail_zero = 1.0e5 from (0:inf);     // Hz
  parameter real supply_error = 1.0e-5;
  parameter real supply_zero = 1.0e5 from (0:inf);   // Hz
  parameter real rail_fit = 1.2;          // V, rail at which the offset was fitted
  parameter real supply_fit = 3.3;        // V, supply at which the offset was fitted

  // PIN CURRENTS
  parameter real input_conductance = 0.5e-3;   // S, INP current per volt of input (1 / Rin)
  parameter real input_current = 0.0;          // A out of INP at zero input
  parameter real return_conductance = 2.5e-5;  // S, current into VREF per volt of OUT - VREF
  parameter real return_current = 0.0;         // A into VREF at OUT = VREF
  parameter real supply_current = 190.0e-6;    // A from VDD

  // REFERENCE SELECTION
  parameter real logic_threshold = 0.6;   // V, half of VDDD
  parameter real logic_width = 0.03;      // V, smoothing of the select decode
  parameter real switch_conductance = 10.0;    // S, a closed switch into REFIN
  parameter real hold_capacitance = 0.1e-9;    // F on REFIN, a 10 ps lag behind a closed switch
  parameter real hold_leakage = 1.0e-8;        // S to INN, 10^4 times the solver's shunt to ground
  parameter real output_resistance = 1.0;      // Ohm, buffer output in its loop

  real sense, short, inject, test_on;
  real input_voltage, rail_term, supply_term, target;

  analog function real asserted;
    input level, threshold, width;
    real level, threshold, width;
    asserted = 0.5 * (1.0 + tanh((level - threshold) / width));
  endfunction

  analog begin
    sense = asserted(V(SEL_SENSE, VSS), logic_threshold, logic_width);
    short = asserted(V(SEL_SHORT, VSS), logic_threshold, logic_width);
    inject = asserted(V(SEL_INJECT, VSS), logic_threshold, logic_width);
    test_on = asserted(V(INJ_EN, VSS), logic_threshold, logic_width);

    // REFERENCE SWITCHES
    // REFIN keeps its charge while every select is low.
    I(refin, VSS) <+ hold_capacitance * ddt(V(refin, VSS));
    I(refin, VSS) <+ hold_leakage * (V(refin) - V(INN));
    I(refin, VSS) <+ switch_conductance * sense * (V(refin) - V(INN));
    I(refin, VSS) <+ switch_conductance * short * (V(refin) - V(INP));
    I(refin, VSS) <+ switch_conductance * inject * (V(refin) - V(INP) + test_on * test_voltage);

    // REJECTION TERMS
    rail_term = rail_error * (V(INP, VSS) - rail_fit + ddt(V(INP, VSS)) / (`M_TWO_PI * rail_zero));
    supply_term = supply_error * (V(VDD, VSS) - supply_fit + ddt(V(VDD, VSS)) / (`M_TWO_PI * supply_zero));

    // GAIN AND POLE
    input_voltage = V(INP, refin);
    target = gain * (input_voltage + offset + rail_term + supply_term);
    I(settled, VSS) <+ V(settled, VSS) - target;
    I(settled, VSS) <+ ddt(V(settled, VSS)) / (`M_TWO_PI * pole);

    // OUTPUT
    // The output stage draws its current from the supply, and VREF only sets its level.
    I(OUT, VSS) <+ (V(OUT, VREF) - V(settled, VSS)) / output_resistance;

    // PIN CURRENTS
    I(INP, VREF) <+ input_current + input_conductance * input_voltage;
    I(OUT, VREF) <+ return_conductance * V(OUT, VREF);
    I(VDD, VREF) <+ return_current;
    I(VDD, VSS) <+ supply_current - return_current;
  end
endmodule
