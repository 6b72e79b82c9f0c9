Kisrail phase margin of the OTA loop
.include env_held.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* LOOP PROBE
* The return ratio comes from Blackman's relation at node A, T = Z_open / Z_closed - 1.
* Z_closed is read with the loop untouched, Z_open with MN's gate held for AC by chold,
* which leaves the operating point as it is.
iprobe 0 xdut.xana.xcore.a dc 0 ac 1
chold xdut.xana.xcore.g 0 1e-18

* Code 16 at 0, 25 and 50 mV, then -3.75 and +3.75 mV (a part trimmed to either edge),
* then both trim edges at 0 mV. The code is a parameter with a reset circuit, so the starting
* values of the trim latches follow it.
.control
let margins = vector(7)
let point = 0
foreach code 16 0 31
  alterparam trim = $code
  reset
  if $code = 16
    set loads = ( 0 2.5 5 -0.375 0.375 )
  else
    set loads = ( 0 )
  end
  foreach load $loads
    alter iload dc = $load
    alter chold = 1e-18
    ac dec 20 1k 1g
    set closed = $curplot
    alter chold = 1
    ac dec 20 1k 1g
    let ratio = v(xdut.xana.xcore.a) / {$closed}.v(xdut.xana.xcore.a) - 1
    let gain_db = db(ratio)
    let phase_deg = 180 / pi * cph(ratio)
    meas ac crossover_hz when gain_db = 0
    meas ac phase_at_crossover find phase_deg when gain_db = 0
    let margins[point] = 180 + phase_at_crossover
    let point = point + 1
  end
end
let main = vector(5)
let main[0] = margins[0]
let main[1] = margins[1]
let main[2] = margins[2]
let main[3] = margins[5]
let main[4] = margins[6]
let edge = vector(2)
let edge[0] = margins[3]
let edge[1] = margins[4]
let pm_deg = vecmin(main)
let pm_edge_deg = vecmin(edge)
print pm_deg pm_edge_deg
.endc
.end
