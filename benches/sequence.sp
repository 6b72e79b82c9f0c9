Kisrail rail live while VDD is off, then VDD ramping
.include env.spice

* STIMULUS
* VDD and VDDD are off for 10 us with the rail and a full-scale load live, then VDD ramps
* over 10 us and VDDD follows. The DC values equal the values at time 0, so the operating
* point starts with both supplies off.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc {-vdd} pwl(0 {-vdd} 10u {-vdd} 20u 0)
vpsd vddd_stim vddd_source dc {-vddd} pwl(0 {-vddd} 20u {-vddd} 22u 0)
iload shunt_lo 0 dc 5
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 24u 0 24.001u {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* A truncation tolerance of 1 (7 by default) keeps the steps short enough that Newton does not
* leave for a solution of nan at the clock edges and the release of FORCE.
.options method=gear trtol=1
.tran 10n 40u

* Input current is read from the drops across the 0.5 Ohm Kelvin traces.
.control
save v(rail) v(inp) v(shunt_lo) v(inn) v(out)
run
let input_ua = abs(v(rail) - v(inp) + v(shunt_lo) - v(inn)) / 0.5 * 1e6
let drop = v(rail) - v(shunt_lo)
meas tran off_ua max input_ua from=0.5u to=10u
meas tran ramp_ua max input_ua from=10u to=40u
meas tran out_end find v(out) at=39.9u
meas tran drop_end find drop at=39.9u
let recovered_error_pct = abs(out_end - 0.3 - 20 * drop_end) * 100
print off_ua ramp_ua recovered_error_pct
.endc
.end
