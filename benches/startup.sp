Kisrail start-up from VDD rising
.include env_held.spice

* STIMULUS
* VDD ramps from 0 to its corner value between 0.2 us and 1.2 us with the rail and VDDD live.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0 pwl(0 {-vdd} 0.2u {-vdd} 1.2u 0)
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 100n 0 101n {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* A truncation tolerance of 1 (7 by default) keeps the steps short enough at the supply and
* logic edges, where the default stopped with a timestep too small.
.options method=gear trtol=1
.tran 20n 11.4u 0 100n

* Ready means OUT within 1% of full scale (10 mV) of its final value for good, counted from
* the start of the ramp. The window ends 11.2 us after that start, so a part that misses the
* 10 us bound reads above it. Zero and full-scale current, then -3.75 and +3.75 mV (a
* part trimmed to either edge).
.control
save v(out)
let times = vector(4)
let peaks = vector(4)
let point = 0
foreach load 0 5 -0.375 0.375
  alter iload dc = $load
  run
  meas tran final find v(out) at=11.3u
  let outside = abs(v(out) - final) gt 0.01
  meas tran settled when outside=0.5 fall=last
  meas tran peak max v(out) from=0.2u to=11.4u
  let times[point] = (settled - 0.2u) * 1e6
  let peaks[point] = peak
  let point = point + 1
end
let main = vector(2)
let main[0] = times[0]
let main[1] = times[1]
let edge = vector(2)
let edge[0] = times[2]
let edge[1] = times[3]
let ready_us = vecmax(main)
let ready_edge_us = vecmax(edge)
let out_peak_v = vecmax(peaks)
let peak_zero_v = peaks[0]
let peak_full_v = peaks[1]
print ready_us ready_edge_us out_peak_v peak_zero_v peak_full_v
.endc
.end
