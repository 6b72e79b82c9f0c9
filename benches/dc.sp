Kisrail gain from 10% to 90% of full scale
.include env_held.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0.5
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

.control
dc iload 0.5 4.5 4
let vs = v(rail) - v(shunt_lo)
let gain_vv = (v(out)[1] - v(out)[0]) / (vs[1] - vs[0])
let ota_error_10_uv = 1e6 * (v(xdut.xana.xcore.a)[0] - v(inn)[0])
let ota_error_90_uv = 1e6 * (v(xdut.xana.xcore.a)[1] - v(inn)[1])
print gain_vv ota_error_10_uv ota_error_90_uv
.endc
.end
