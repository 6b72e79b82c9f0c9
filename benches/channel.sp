Kisrail channel over a staircase of load currents, controller acting
.include env.spice

* STIMULUS
* Reset, a clock burst in sense mode, then 0 to 5 A in steps of 1 A every 1.5 us.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0 pwl(0 0 2.5u 0 2.51u 1 4u 1 4.01u 2 5.5u 2 5.51u 3 7u 3 7.01u 4 8.5u 4 8.51u 5)
vclk clk_drive 0 dc 0 pulse(0 {vddd} 0.32u 1n 1n 9n 20n 10)
vrst rst_drive 0 dc 0 pwl(0 0 200n 0 201n {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

.options method=gear
.tran 5n 10u 0 10n

* Error is OUT against 0.3 V + 20 Vs, as a share of the 1 V full scale.
.control
run
let drop = v(rail) - v(shunt_lo)
let errors = vector(6)
let point = 0
foreach time 2.4u 3.9u 5.4u 6.9u 8.4u 9.9u
  meas tran out_now find v(out) at=$time
  meas tran drop_now find drop at=$time
  let errors[point] = abs(out_now - 0.3 - 20 * drop_now) * 100
  let point = point + 1
end
let error_pct = vecmax(errors)
print error_pct
.endc
.end
