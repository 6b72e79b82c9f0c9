Kisrail test modes with the controller acting
.include env.spice

* STIMULUS
* CLK runs only in bursts of 6 rising edges after each TM change, the least that the
* controller needs before the clock may stop.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0 pwl(0 0 3u 0 3.01u 2.5)
vclk clk_drive clk_short dc 0 pulse(0 {vddd} 4.02u 1n 1n 9n 20n 6)
vclkinject clk_short clk_sense dc 0 pulse(0 {vddd} 6.02u 1n 1n 9n 20n 6)
vclksense clk_sense 0 dc 0 pulse(0 {vddd} 8.02u 1n 1n 9n 20n 6)
vrst rst_drive 0 dc 0 pwl(0 0 200n 0 201n {vddd})
vtm1 tm1_drive 0 dc 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vtm0 tm0_drive 0 dc 0 pwl(0 0 4u 0 4.001u {vddd} 6u {vddd} 6.001u 0)

* A tight truncation-error bound (trtol=1) keeps ngspice from losing the low-impedance rail
* nodes at the fast edges of this run, where the default stopped with a timestep too small.
.options method=gear trtol=1
.tran 1n 10u 0 10n

* Zero current in sense mode, then short (TM 01), inject (TM 10) and sense again (TM 00)
* with 2.5 A in the shunt throughout.
.control
run
let test_voltage = v(inp) - v(xdut.xana.t)
let drop = v(rail) - v(shunt_lo)
meas tran out_zero find v(out) at=2.9u
meas tran out_short find v(out) at=5.9u
meas tran out_inject find v(out) at=7.9u
meas tran test_drop find test_voltage at=7.9u
meas tran out_sense find v(out) at=9.9u
meas tran shunt_drop find drop at=9.9u
let short_error_uv = abs(out_short - out_zero) / 20 * 1e6
let inject_error_pct = abs((out_inject - out_short) / (20 * test_drop) - 1) * 100
let sense_gain_vv = (out_sense - out_zero) / shunt_drop
print short_error_uv inject_error_pct sense_gain_vv
.endc
.end
