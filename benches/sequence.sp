Kisrail rail live while VDD is off, then VDD ramping
.include env.spice

* STIMULUS
* VDD and VDDD are off for 3 us with the rail and a full-scale load live, then VDD ramps
* over 10 us and VDDD follows. The DC values equal the values at time 0, so the operating
* point starts with both supplies off.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc {-vdd} pwl(0 {-vdd} 3u {-vdd} 13u 0)
vpsd vddd_stim vddd_source dc {-vddd} pwl(0 {-vddd} 13u {-vddd} 15u 0)
iload shunt_lo 0 dc 5
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 17u 0 17.001u {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* A truncation tolerance of 1 (7 by default) keeps the steps short enough at the supply and
* logic edges, where the default stopped with a timestep too small.
.options method=gear trtol=1

* The supplies ramp slowly, so the step may grow to 0.2 us.
.tran 10n 28u 0 0.2u

* Input current is read from the drops across the 0.5 Ohm Kelvin traces.
.control
save v(rail) v(inp) v(shunt_lo) v(inn) v(out)
run
let input_ua = abs(v(rail) - v(inp) + v(shunt_lo) - v(inn)) / 0.5 * 1e6
let drop = v(rail) - v(shunt_lo)
meas tran off_ua max input_ua from=0 to=3u
meas tran ramp_ua max input_ua from=3u to=28u
meas tran out_end find v(out) at=27.9u
meas tran drop_end find drop at=27.9u
let recovered_error_pct = abs(out_end - 0.3 - 20 * drop_end) * 100
print off_ua ramp_ua recovered_error_pct
.endc
.end
