Kisrail OTA open-loop gain, MN headroom and MID offset current
.include env_held.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 2.5
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* PROBE
* The probe carries no DC, so the operating points are those of the channel alone.
iprobe 0 xdut.xana.xcore.a dc 0 ac 1

* Inside the drawn blocks only node voltages are read, because they are simulated as
* extractions whose devices are renumbered. The trim DAC's balance is read at its port by
* the block_dac bench.
.control
save v(out) v(vref) v(inp) v(rail_source) v(xdut.xana.xcore.a) v(xdut.xana.xcore.refin) v(xdut.xana.xcore.g) v(xdut.xana.mid)

* OTA OPEN-LOOP GAIN AT 50%
ac lin 1 1 1
let ota_error = v(xdut.xana.xcore.a) - v(xdut.xana.xcore.refin)
let ota_gain_db = db(v(xdut.xana.xcore.g) / ota_error)
print ota_gain_db

* MID OFFSET AT ZERO CURRENT, CODE 16
* The offset current is the current in Rout at zero input, taken at its nominal 10 kOhm.
alter iload dc = 0
op
let mid_offset_ua = (v(xdut.xana.mid) - v(vref)) / 10k * 1e6
let rin_current_ua = (v(inp) - v(xdut.xana.xcore.a)) / 2k * 1e6
print mid_offset_ua rin_current_ua

* MN HEADROOM AT FULL SCALE
* The margin is how far the rail can fall below the corner's value at full scale before OUT
* moves 0.5 mV. MN leaving saturation, the pedestal cascode at A and the OTA's output swing
* all end it.
alter iload dc = 5
op
let mn_vds_fs_v = v(xdut.xana.xcore.a) - v(xdut.xana.mid)
print mn_vds_fs_v
set rail_top = $&v(rail_source)
let rail_bottom = v(rail_source) - 0.9
dc vrail $rail_top $&rail_bottom -5m
let deviation = abs(v(out) - v(out)[0])
meas dc rail_limit_v find v(rail_source) when deviation=0.5m rise=1
let mn_margin_fs_v = v(rail_source)[0] - rail_limit_v
print rail_limit_v mn_margin_fs_v

* PEDESTAL SINK AT CODE 0 AND ZERO CURRENT
alterparam trim = 0
reset
alter iload dc = 0
op
let sink_vds_v = v(xdut.xana.mid)
print sink_vds_v
.endc
.end
