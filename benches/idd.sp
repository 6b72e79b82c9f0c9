Kisrail supply current, VDD and VDDD, clock running at 50 MHz
.include env.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 5
vclk clk_drive 0 pulse(0 {vddd} 0 1n 1n 9n 20n)
vrst rst_drive 0 dc 0 pwl(0 0 100n 0 101n {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

.options method=gear
.tran 1n 0.8u

* Full-scale load, so the buffer drives its largest output current into the divider.
.control
run
meas tran vdd_current avg i(vsupply) from=0.4u to=0.8u
meas tran vddd_current avg i(vsupplyd) from=0.4u to=0.8u
let idd_ua = -(vdd_current + vddd_current) * 1e6
print idd_ua
.endc
.end
