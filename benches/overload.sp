Kisrail output clamp under overload
.include env_held.spice

* STIMULUS
* Two transients share the deck. With ramp_on at 1, VDD ramps from 0 between 0.2 us and 1.2 us
* with a 250 mV drop held. With ramp_on at 0, the drop steps from full scale to 100 mV and
* back at 0.5 us and 2 us, then to 250 mV and back to mid-scale at 4.5 us and 6 us, 10 ns edges.
vrampon ramp_on 0 dc 1
vcm rail_stim rail_source dc 0
bps vdd_stim vdd_source v = -{vdd} * v(ramp_on) * (1 - min(max((time - 0.2u) / 1u, 0), 1))
vpsd vddd_stim vddd_source dc 0
vwave load_wave 0 dc 5 pwl(0 5 0.5u 5 0.51u 10 2u 10 2.01u 5 4.5u 5 4.51u 25 6u 25 6.01u 2.5)
bload shunt_lo 0 i = v(ramp_on) * 25 + (1 - v(ramp_on)) * v(load_wave)
* The controller is never clocked here, so it holds its reset state and the held channel stands in.
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 100n 0 101n {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* BUFFER ALONE
* A second buffer on bench sources reads the clamp's current at its own return port with OUT
* at 1.33 V, the highest OUT in range. The bias currents are those that the bias block gives.
vsupply_alone alone_vdd_source 0 dc {vdd}
rsupply_alone alone_vdd_source alone_vdd 1
vvref_alone alone_vref_source 0 dc 0.3
rvref_alone alone_vref_source alone_vref 100
iirefp_alone alone_irefp 0 dc 5u
iirefn_alone alone_vdd alone_irefn dc 5u
vin_alone alone_in_source 0 dc 0.55
rin_alone alone_in_source alone_in 10k
cadc_alone alone_out 0 2p
vclamp_alone alone_clamp 0 dc 0
xalone alone_vdd 0 alone_in alone_vref alone_out alone_irefp alone_irefn alone_clamp kisrail_buf

.options method=gear trtol=1
.tran 2n 9u 0 5n

* Recovery counts from the end of each overload until OUT stays within 10 mV (0.5 mV at the
* input) of the value that it settles to, read 2.4 us (100 mV) and 2.9 us (250 mV) later.
.control
save v(out) v(alone_out) i(vclamp_alone)
tran 2n 8u 0 5n
meas tran startup_peak max v(out) from=0.2u to=8u
set first = $curplot
alter vrampon dc = 0
tran 2n 9u 0 5n
meas tran peak_100mv_v max v(out) from=0.5u to=4.5u
meas tran peak_step_250 max v(out) from=4.5u to=9u
meas tran settled_100 find v(out) at=4.4u
meas tran settled_250 find v(out) at=8.9u
let outside_100 = abs(v(out) - settled_100) gt 0.01
let outside_250 = abs(v(out) - settled_250) gt 0.01
meas tran end_100 when outside_100=0.5 fall=last from=2u to=4.4u
meas tran end_250 when outside_250=0.5 fall=last from=6u to=8.9u
let recovery_100_us = (end_100 - 2.01u) * 1e6
let recovery_250_us = (end_250 - 6.01u) * 1e6
let recovery_us = recovery_100_us
if recovery_250_us > recovery_us
  let recovery_us = recovery_250_us
end
let startup_peak_v = {$first}.startup_peak
let peak_250mv_v = peak_step_250
if startup_peak_v > peak_250mv_v
  let peak_250mv_v = startup_peak_v
end
print peak_100mv_v peak_250mv_v recovery_us startup_peak_v recovery_100_us recovery_250_us
dc vin_alone 0.54 0.58 0.0005
meas dc clamp_current find i(vclamp_alone) when v(alone_out)=1.33
meas dc clamp_level_v find v(alone_out) when i(vclamp_alone)=1u
let clamp_current_ua = clamp_current * 1e6
print clamp_current_ua clamp_level_v
.endc
.end
