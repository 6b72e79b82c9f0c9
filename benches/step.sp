Kisrail response to a 10% to 90% full-scale load step
.include env.spice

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

.control
save v(out) v(rail) v(shunt_lo)
run
let drop = v(rail) - v(shunt_lo)
set wr_singlescale
set wr_vecnames
wrdata step.txt drop v(out)
meas tran out_high find v(out) at=2.95u
.endc
.end
