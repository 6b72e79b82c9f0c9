Kisrail rail common-mode rejection, input-referred
.include env_held.spice

* STIMULUS
vcm rail_stim rail_source dc 0 ac 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 2.5 ac 0
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* Each load is run twice, rail stimulus alone and then load stimulus alone, so the
* rail response is referred to the differential gain at the same frequency.
* Points of ac dec 1 1 1e6: index 0 is 1 Hz, index 6 is 1 MHz.
.control
let common = vector(2)
let at_dc = vector(2)
let at_1mhz = vector(2)
let point = 0
foreach load 2.5 5
  alter iload dc = $load
  alter vcm acmag = 1
  alter iload acmag = 0
  ac dec 1 1 1e6
  let common[0] = mag(v(out)[0])
  let common[1] = mag(v(out)[6])
  alter vcm acmag = 0
  alter iload acmag = 1
  ac dec 1 1 1e6
  let at_dc[point] = db(mag(v(out)[0] / (v(rail)[0] - v(shunt_lo)[0])) / common[0])
  let at_1mhz[point] = db(mag(v(out)[6] / (v(rail)[6] - v(shunt_lo)[6])) / common[1])
  let point = point + 1
end
let cmrr_dc_db = vecmin(at_dc)
let cmrr_1mhz_db = vecmin(at_1mhz)
print cmrr_dc_db cmrr_1mhz_db
.endc
.end
