Kisrail VDDD return with the controller's flip-flops preset to a wrong mode
.include env.spice

* STIMULUS
* VDDD falls to 0 V at 0.3 us and rises again from 2.5 us to 4.5 us with CLK stopped and TM at
* 00. RST_N is high, driven from the same 1.2 V domain, so it falls and rises with VDDD. The
* run starts with VDDD up because the operating point with VDDD at 0 V failed at ss_cold and
* ss_hot. The load of 4 A tells the modes apart at OUT (sense 1.1 V, short 0.3 V, inject 0.8 V).
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0 pwl(0 0 0.3u 0 0.5u {-vddd} 2.5u {-vddd} 4.5u 0)
iload shunt_lo 0 dc 4
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 0.1u 0 0.101u {vddd} 0.3u {vddd} 0.5u 0 2.5u 0 4.5u {vddd})
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* REGISTER PRESET
* A current into or out of the slave node of each flip-flop decides the state in which the
* register wakes while VDDD rises. It flows only while VDDD is absent and rising, and stops
* at the end of the ramp. The size of 2 uA sets
* a latch at low VDDD but is small next to the reset path of the cell. Each source names the
* Q of its flip-flop, with the instance numbers of the synthesised netlist. A positive
* preset_X pushes the node high (Q = 1).
.param preset_sel_sense_b=0 preset_sel_short=0 preset_sel_inject=0 preset_inj_en=0
.param preset_current0=0 preset_current1=0 preset_target0=0 preset_target1=0
.param preset_gap0=0 preset_gap1=0 preset_tm0=0 preset_tm1=0
.param preset_size=2u
ipre45 0 xdut.xctrl.xu45.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_sel_sense_b * preset_size} 4.5u {preset_sel_sense_b * preset_size} 4.51u 0)  ; sel_sense, inverted
ipre44 0 xdut.xctrl.xu44.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_sel_short * preset_size} 4.5u {preset_sel_short * preset_size} 4.51u 0)      ; sel_short
ipre43 0 xdut.xctrl.xu43.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_sel_inject * preset_size} 4.5u {preset_sel_inject * preset_size} 4.51u 0)    ; sel_inject
ipre42 0 xdut.xctrl.xu42.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_inj_en * preset_size} 4.5u {preset_inj_en * preset_size} 4.51u 0)            ; inj_en
ipre40 0 xdut.xctrl.xu40.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_current0 * preset_size} 4.5u {preset_current0 * preset_size} 4.51u 0)        ; current0
ipre41 0 xdut.xctrl.xu41.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_current1 * preset_size} 4.5u {preset_current1 * preset_size} 4.51u 0)        ; current1
ipre38 0 xdut.xctrl.xu38.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_target0 * preset_size} 4.5u {preset_target0 * preset_size} 4.51u 0)          ; target0
ipre39 0 xdut.xctrl.xu39.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_target1 * preset_size} 4.5u {preset_target1 * preset_size} 4.51u 0)          ; target1
ipre36 0 xdut.xctrl.xu36.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_gap0 * preset_size} 4.5u {preset_gap0 * preset_size} 4.51u 0)                ; gap0
ipre37 0 xdut.xctrl.xu37.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_gap1 * preset_size} 4.5u {preset_gap1 * preset_size} 4.51u 0)                ; gap1
ipre46 0 xdut.xctrl.xu46.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_tm0 * preset_size} 4.5u {preset_tm0 * preset_size} 4.51u 0)                  ; tm_meta0
ipre48 0 xdut.xctrl.xu48.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_tm0 * preset_size} 4.5u {preset_tm0 * preset_size} 4.51u 0)                  ; tm_sync0
ipre47 0 xdut.xctrl.xu47.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_tm1 * preset_size} 4.5u {preset_tm1 * preset_size} 4.51u 0)                  ; tm_meta1
ipre49 0 xdut.xctrl.xu49.net5 dc 0 pwl(0 0 0.5u 0 0.6u {preset_tm1 * preset_size} 4.5u {preset_tm1 * preset_size} 4.51u 0)                  ; tm_sync1

* A truncation tolerance of 1 (7 by default) keeps the steps short enough at the supply and
* logic edges, where the default stopped with a timestep too small.
.options method=gear trtol=1
.tran 10n 9u 0 100n

* Three wrong states: short mode (1), inject mode with inj_en (2), and the break on the way from
* sense to inject (3, every select low, inj_en on, gap 2). Error is OUT against 0.3 V + 20 Vs
* as a share of the 1 V full scale, after the detector has let the channel go. The select
* code is the sum of sense 1, short 2, inject 4 and inj_en 8 over the outputs that are high.
* The preset shows at the outputs while VDDD rises through about 0.35 to 0.55 V, before the
* reset path takes the registers over, so a state counts as taken where the wake code equals
* the preset code with VDDD above 0.25 V. The figure is printed only if every preset took.
.control
save v(rail) v(shunt_lo) v(out) v(vddd) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.sel_inject) v(xdut.inj_en)
let errors = vector(3)
let codes = vector(3)
let taken = vector(3)
let expected = vector(3)
let expected[0] = 2
let expected[1] = 12
let expected[2] = 8
let point = 0
foreach state 1 2 3
  alterparam preset_sel_sense_b = 1
  if $state = 1
    alterparam preset_sel_short = 1
    alterparam preset_sel_inject = -1
    alterparam preset_inj_en = -1
    alterparam preset_current0 = 1
    alterparam preset_current1 = -1
    alterparam preset_target0 = 1
    alterparam preset_target1 = -1
    alterparam preset_gap0 = -1
    alterparam preset_gap1 = -1
    alterparam preset_tm0 = 1
    alterparam preset_tm1 = -1
  end
  if $state = 2
    alterparam preset_sel_short = -1
    alterparam preset_sel_inject = 1
    alterparam preset_inj_en = 1
    alterparam preset_current0 = -1
    alterparam preset_current1 = 1
    alterparam preset_target0 = -1
    alterparam preset_target1 = 1
    alterparam preset_gap0 = -1
    alterparam preset_gap1 = -1
    alterparam preset_tm0 = -1
    alterparam preset_tm1 = 1
  end
  if $state = 3
    alterparam preset_sel_short = -1
    alterparam preset_sel_inject = -1
    alterparam preset_inj_en = 1
    alterparam preset_current0 = -1
    alterparam preset_current1 = -1
    alterparam preset_target0 = -1
    alterparam preset_target1 = 1
    alterparam preset_gap0 = -1
    alterparam preset_gap1 = 1
    alterparam preset_tm0 = -1
    alterparam preset_tm1 = 1
  end
  reset
  run
  let ideal = 0.3 + 20 * (v(rail) - v(shunt_lo))
  let error_pct = abs(v(out) - ideal) * 100
  meas tran error_now max error_pct from=8u to=9u
  meas tran logic_high find v(vddd) at=8.9u
  meas tran sense_now find v(xdut.sel_sense) at=8.9u
  meas tran short_now find v(xdut.sel_short) at=8.9u
  meas tran inject_now find v(xdut.sel_inject) at=8.9u
  meas tran inj_en_now find v(xdut.inj_en) at=8.9u
  let errors[point] = error_now
  let codes[point] = (sense_now gt 0.5 * logic_high) + 2 * (short_now gt 0.5 * logic_high) + 4 * (inject_now gt 0.5 * logic_high) + 8 * (inj_en_now gt 0.5 * logic_high)
  let half = 0.5 * v(vddd)
  let wake_code = (v(xdut.sel_sense) gt half) + 2 * (v(xdut.sel_short) gt half) + 4 * (v(xdut.sel_inject) gt half) + 8 * (v(xdut.inj_en) gt half)
  let wake_hit = (wake_code eq expected[point]) * (v(vddd) gt 0.25) * (time gt 2.5u) * (time lt 4.5u)
  let taken[point] = vecmax(wake_hit)
  let point = point + 1
end
let preset_error_pct = vecmax(errors)
let short_preset_error_pct = errors[0]
let inject_preset_error_pct = errors[1]
let break_preset_error_pct = errors[2]
let short_preset_selects = codes[0]
let inject_preset_selects = codes[1]
let break_preset_selects = codes[2]
let short_preset_taken = taken[0]
let inject_preset_taken = taken[1]
let break_preset_taken = taken[2]
print short_preset_taken inject_preset_taken break_preset_taken
if taken[0] and taken[1] and taken[2]
  print preset_error_pct short_preset_error_pct inject_preset_error_pct break_preset_error_pct
  print short_preset_selects inject_preset_selects break_preset_selects
else
  echo "preset: a preset did not show at the selects while VDDD rose, so no figure is printed"
end
.endc
.end
