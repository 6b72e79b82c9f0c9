Kisrail settling of a 10% to 90% full-scale step
.include env_held.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0.5 pwl(0 0.5 1u 0.5 1.01u 4.5 3u 4.5 3.01u 0.5)
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

.options method=gear
.tran 1n 5u 0 5n

* Settled means within 1% of full scale (10 mV at OUT) of the final value.
.control
run
meas tran high find v(out) at=2.95u
meas tran low find v(out) at=4.95u
let outside_high = abs(v(out) - high) gt 0.01
let outside_low = abs(v(out) - low) gt 0.01
meas tran rise_end when outside_high=0.5 fall=last from=1u to=3u
meas tran fall_end when outside_low=0.5 fall=last from=3u to=5u
let rise_ns = (rise_end - 1u) * 1e9
let fall_ns = (fall_end - 3u) * 1e9
let settle_ns = rise_ns
if fall_ns > rise_ns
  let settle_ns = fall_ns
end
print rise_ns fall_ns settle_ns
.endc
.end
