Kisrail rail and supply rejection against frequency
.include env.spice

* STIMULUS
vcm rail_stim rail_source dc 0 ac 0
vps vdd_stim vdd_source dc 0 ac 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 2.5 ac 0
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* Each rejection is input-referred to the differential gain at the same frequency, at half of
* full scale and code 16.
.control
save v(out) v(rail) v(shunt_lo)
alter iload ac = 1
ac dec 10 10 10meg
let differential = mag(v(out) / (v(rail) - v(shunt_lo)))
alter iload ac = 0
alter vcm ac = 1
ac dec 10 10 10meg
let cmrr_db = db(ac1.differential / mag(v(out)))
alter vcm ac = 0
alter vps ac = 1
ac dec 10 10 10meg
let psrr_db = db(ac1.differential / mag(v(out)))
let gain_db = db(ac1.differential)
set wr_singlescale
set wr_vecnames
wrdata rejection.txt gain_db ac2.cmrr_db psrr_db
let points = length(psrr_db)
print points
.endc
.end
