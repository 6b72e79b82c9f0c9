Kisrail VDDD absent and returning
.include env.spice

* STIMULUS
* The controller is put in short mode, then VDDD drops to 0 V for 50 us with TM at 00,
* RST_N high and CLK stopped, and returns over 2 us. The detector must hold sense mode
* and trim code 16 while VDDD is absent and reset the controller when it returns.
* CLK is a burst of 6 pulses only, so no clock edge limits the time step after it.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0 pwl(0 0 5u 0 5.5u {-vddd} 55.5u {-vddd} 57.5u 0)
iload shunt_lo 0 dc 2.5
vclk clk_drive 0 dc 0 pulse(0 {vddd} 1.02u 1n 1n 9n 20n 6)
vrst rst_drive 0 dc 0 pwl(0 0 200n 0 201n {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0 pwl(0 0 1u 0 1.001u {vddd} 4u {vddd} 4.001u 0)

* A truncation tolerance of 1 (7 by default) keeps the steps short enough that Newton does not
* leave for a solution of nan at the clock edges and the release of FORCE.
.options method=gear trtol=1
.tran 10n 70u

* Error is OUT against 0.3 V + 20 Vs, as a share of the 1 V full scale. POR_N is read when
* VDDD is back at 75%, where the controller works, so a low value shows that it is reset.
.control
save v(rail) v(shunt_lo) v(out) v(vddd) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.por_n)
run
let ideal = 0.3 + 20 * (v(rail) - v(shunt_lo))
let error_pct = abs(v(out) - ideal) * 100
meas tran short_out find v(out) at=4.9u
meas tran absent_error_pct max error_pct from=20u to=55u
meas tran return_error_pct max error_pct from=65u to=70u
meas tran sense_after find v(xdut.sel_sense) at=69u
meas tran short_after find v(xdut.sel_short) at=69u
let vddd_share = v(vddd) / v(vddd)[0]
meas tran por_back_v find v(xdut.por_n) when vddd_share=0.75 rise=1
print short_out absent_error_pct return_error_pct sense_after short_after por_back_v
.endc
.end
