Kisrail VDDD absent and returning
.include env.spice

* STIMULUS
* The controller is put in short mode, then VDDD drops to 0 V for 50 us with TM at 00,
* RST_N high and CLK stopped, and returns over 2 us. The detector must hold sense mode
* and trim code 16 while VDDD is absent and reset the controller when it returns.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0 pwl(0 0 5u 0 5.5u {-vddd} 55.5u {-vddd} 57.5u 0)
iload shunt_lo 0 dc 2.5
vclock clock 0 pulse(0 {vddd} 0 1n 1n 9n 20n)
vburst burst 0 pwl(0 0 1.011u 0 1.0111u 1 1.131u 1 1.1311u 0)
bclk clk_drive 0 v = v(clock) * v(burst)
vrst rst_drive 0 dc 0 pwl(0 0 200n 0 201n {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0 pwl(0 0 1u 0 1.001u {vddd} 4u {vddd} 4.001u 0)

.options method=gear
.tran 10n 70u

.control
save v(rail) v(shunt_lo) v(out) v(vddd) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.sel_inject) v(xdut.inj_en) v(xdut.por_n) v(xdut.xctrl.reset_n) v(xdut.xana.force) v(xdut.xana.sense) v(xdut.xana.short) v(xdut.xana.inject) v(xdut.xana.inj_on) v(xdut.xana.dac4) v(xdut.xana.dac3) v(xdut.xana.dac0) v(xdut.xana.refsw) v(xdut.xana.xpok.valid) v(xdut.xana.xpok.delay) v(xdut.xana.xpok.vdd_ok)
run
let ideal = 0.3 + 20 * (v(rail) - v(shunt_lo))
let error_pct = abs(v(out) - ideal) * 100
meas tran short_out find v(out) at=4.9u
meas tran absent_error_pct max error_pct from=20u to=55u
meas tran return_error_pct max error_pct from=65u to=70u
meas tran sense_after find v(xdut.sel_sense) at=69u
meas tran short_after find v(xdut.sel_short) at=69u
print short_out absent_error_pct return_error_pct sense_after short_after
set wr_singlescale
set wr_vecnames
wrdata probe.txt error_pct v(vddd) v(out) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.sel_inject) v(xdut.inj_en) v(xdut.por_n) v(xdut.xctrl.reset_n) v(xdut.xana.force) v(xdut.xana.sense) v(xdut.xana.short) v(xdut.xana.inject) v(xdut.xana.inj_on) v(xdut.xana.dac4) v(xdut.xana.dac3) v(xdut.xana.dac0) v(xdut.xana.refsw) v(xdut.xana.xpok.valid) v(xdut.xana.xpok.delay) v(xdut.xana.xpok.vdd_ok)
.endc
.end
