Kisrail rail live while VDD is off, then VDD ramping
.include env.spice

* STIMULUS
* VDD and VDDD are off for 10 us with the rail and a full-scale load live, then VDD ramps
* over 10 us and VDDD follows.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0 pwl(0 {-vdd} 10u {-vdd} 20u 0)
vpsd vddd_stim vddd_source dc 0 pwl(0 {-vddd} 20u {-vddd} 22u 0)
iload shunt_lo 0 dc 5
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 24u 0 24.001u {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

.options method=gear
.tran 10n 40u

* Input current is read from the drops across the 0.5 Ohm Kelvin traces.
.control
save v(rail) v(inp) v(shunt_lo) v(inn) v(out) v(vdd) v(vddd) v(ibias) v(xdut.xana.force) v(xdut.por_n) v(xdut.xana.xcore.a) v(xdut.xana.xcore.g) v(xdut.xana.mid) v(xdut.xana.refsw) v(xdut.xana.t) v(xdut.xana.sense) v(xdut.xana.xbias.nt) v(xdut.xana.inj_on)
run
let input_ua = abs(v(rail) - v(inp) + v(shunt_lo) - v(inn)) / 0.5 * 1e6
let drop = v(rail) - v(shunt_lo)
meas tran off_ua max input_ua from=0.5u to=10u
meas tran ramp_ua max input_ua from=10u to=40u
meas tran out_end find v(out) at=39.9u
meas tran drop_end find drop at=39.9u
let recovered_error_pct = abs(out_end - 0.3 - 20 * drop_end) * 100
print off_ua ramp_ua recovered_error_pct
let probe_inp_ua = (v(rail) - v(inp)) / 0.5 * 1e6
let probe_inn_ua = (v(shunt_lo) - v(inn)) / 0.5 * 1e6
set wr_singlescale
set wr_vecnames
wrdata probe.txt probe_inp_ua probe_inn_ua v(vdd) v(vddd) v(ibias) v(xdut.xana.force) v(xdut.por_n) v(inp) v(inn) v(xdut.xana.xcore.a) v(xdut.xana.xcore.g) v(xdut.xana.mid) v(xdut.xana.refsw) v(xdut.xana.t) v(xdut.xana.sense) v(xdut.xana.xbias.nt) v(xdut.xana.inj_on) v(out)
.endc
.end
