Kisrail start-up from VDD rising
.include env.spice

* STIMULUS
* VDD ramps from 0 to its corner value between 1 us and 2 us with the rail and VDDD live.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0 pwl(0 {-vdd} 1u {-vdd} 2u 0)
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 100n 0 101n {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* A tight truncation-error bound (trtol=1) keeps ngspice from losing the low-impedance rail
* nodes at the fast edges of this run, where the default stopped with a timestep too small.
.options method=gear trtol=1
.tran 10n 12u 0 20n

* Ready means OUT within 1% of full scale (10 mV) of its final value for good, counted from
* the start of the ramp. Zero and full-scale current, then -3.75 and +3.75 mV (a part
* trimmed to either edge).
.control
let times = vector(4)
let point = 0
foreach load 0 5 -0.375 0.375
  alter iload dc = $load
  run
  meas tran final find v(out) at=11.9u
  let outside = abs(v(out) - final) gt 0.01
  meas tran settled when outside=0.5 fall=last
  let times[point] = (settled - 1u) * 1e6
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
print ready_us ready_edge_us
.endc
.end
