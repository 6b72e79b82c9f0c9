Kisrail capacitance of node A at 1 MHz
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
* MN's gate is held for AC by chold so the loop does not enter the reading. cextra is
* zero in the row and 0.5 pF in the known-answer test.
.param cextra=0
iprobe 0 xdut.xana.xcore.a dc 0 ac 1
chold xdut.xana.xcore.g 0 1
cextra xdut.xana.xcore.a 0 {cextra + 1e-18}

.control
ac lin 1 1meg 1meg
let admittance = 1 / v(xdut.xana.xcore.a)
let cin_pf = imag(admittance) / (2 * pi * 1meg) * 1e12
print cin_pf
.endc
.end
