Kisrail OTA open-loop gain and MN headroom
.include env.spice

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

.control
save v(out) v(vdd) v(xdut.xana.xcore.a) v(xdut.xana.xcore.refin) v(xdut.xana.xcore.g) v(xdut.xana.mid) @n.xdut.xana.xcore.xmn.nsg13_hv_nmos[vdss]
+ v(xdut.xana.xcore.xota.tail) v(xdut.xana.xcore.xota.tailmid) @n.xdut.xana.xcore.xota.xtail.nsg13_hv_pmos[vdss]
+ @n.xdut.xana.xcore.xota.xtailc.nsg13_hv_pmos[vdss] @n.xdut.xana.xcore.xpedsnk.nsg13_hv_nmos[vdss]

* OTA OPEN-LOOP GAIN AT 50%
ac lin 1 1 1
let ota_error = v(xdut.xana.xcore.a) - v(xdut.xana.xcore.refin)
let ota_gain_db = db(v(xdut.xana.xcore.g) / ota_error)
print ota_gain_db

* MN HEADROOM AT 90% AND FULL SCALE
* Vdsat is read from MN by its schematic name. Once kisrail_core is drawn, the extracted devices are
* renumbered and this read voids the run unless signoff is given --schematic.
dc iload 4.5 5 0.5
let vds = v(xdut.xana.xcore.a) - v(xdut.xana.mid)
let vdsat = @n.xdut.xana.xcore.xmn.nsg13_hv_nmos[vdss]
let mn_vds_90_v = vds[0]
let mn_margin_90_v = vds[0] - vdsat[0]
let mn_vds_fs_v = vds[1]
let mn_vdsat_fs_v = vdsat[1]
let mn_margin_fs_v = vds[1] - vdsat[1]
print mn_vds_90_v mn_margin_90_v mn_vds_fs_v mn_vdsat_fs_v mn_margin_fs_v

* OTA TAIL AT FULL SCALE
let tail_vds = v(vdd) - v(xdut.xana.xcore.xota.tailmid)
let cascode_vds = v(xdut.xana.xcore.xota.tailmid) - v(xdut.xana.xcore.xota.tail)
let tail_margin = tail_vds - abs(@n.xdut.xana.xcore.xota.xtail.nsg13_hv_pmos[vdss])
let cascode_margin = cascode_vds - abs(@n.xdut.xana.xcore.xota.xtailc.nsg13_hv_pmos[vdss])
let tail_margin_v = vecmin(tail_margin)
let tail_cascode_margin_v = vecmin(cascode_margin)
print tail_margin_v tail_cascode_margin_v

* PEDESTAL SINK AT CODE 0 AND ZERO CURRENT
alter vcode dc = 0
dc iload 0 0.1 0.1
let sink_vdsat = @n.xdut.xana.xcore.xpedsnk.nsg13_hv_nmos[vdss]
let sink_vds = v(xdut.xana.mid)
let sink_vds_v = sink_vds[0]
let sink_margin_v = sink_vds[0] - sink_vdsat[0]
print sink_vds_v sink_margin_v
.endc
.end
