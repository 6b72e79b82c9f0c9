Kisrail 3.3 V supply rejection at trim codes 0, 16 and 31, input-referred
.include env_held.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0 ac 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 2.5 ac 0
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* Each code is run twice, supply stimulus alone and then load stimulus alone. The code is a
* parameter with a reset circuit, so the starting values of the trim latches follow it.
* Points of ac dec 1 1 1e6: index 0 is 1 Hz, index 6 is 1 MHz.
.control
let supply = vector(2)
let at_dc = vector(3)
let at_1mhz = vector(3)
let point = 0
foreach code 16 0 31
  alterparam trim = $code
  reset
  alter vps acmag = 1
  alter iload acmag = 0
  ac dec 1 1 1e6
  let supply[0] = mag(v(out)[0])
  let supply[1] = mag(v(out)[6])
  alter vps acmag = 0
  alter iload acmag = 1
  ac dec 1 1 1e6
  let at_dc[point] = db(mag(v(out)[0] / (v(rail)[0] - v(shunt_lo)[0])) / supply[0])
  let at_1mhz[point] = db(mag(v(out)[6] / (v(rail)[6] - v(shunt_lo)[6])) / supply[1])
  let point = point + 1
end
let psrr_dc_db = vecmin(at_dc)
let psrr_1mhz_db = vecmin(at_1mhz)
print psrr_dc_db psrr_1mhz_db
.endc
.end
