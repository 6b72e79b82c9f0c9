Kisrail phase margin of the buffer into the ADC input
.include env.spice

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
* Blackman's relation at the feedback node, T = Z_open / Z_closed - 1. Z_open is read with
* OUT held for AC by chold, which leaves the operating point as it is.
iprobe 0 xdut.xana.xbuf.fb dc 0 ac 1
chold out 0 1e-18

.control
let margins = vector(3)
let point = 0
foreach load 0 2.5 5
  alter iload dc = $load
  alter chold = 1e-18
  ac dec 20 1k 1g
  set closed = $curplot
  alter chold = 1
  ac dec 20 1k 1g
  let ratio = v(xdut.xana.xbuf.fb) / {$closed}.v(xdut.xana.xbuf.fb) - 1
  let gain_db = db(ratio)
  let phase_deg = 180 / pi * cph(ratio)
  meas ac crossover_hz when gain_db = 0
  meas ac phase_at_crossover find phase_deg when gain_db = 0
  let margins[point] = 180 + phase_at_crossover
  let point = point + 1
end
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end
