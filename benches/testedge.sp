Kisrail test modes at both trim edges with the controller holding each mode
.include env.spice

* STIMULUS
* As in the testmode bench, each mode is an operating point with the controller's registers
* in that mode and the clock stopped.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
.param load=0 tm1_level=0 tm0_level=0 edge_current=1.875u
iload shunt_lo 0 dc {load}
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc {vddd}
vtm1 tm1_drive 0 dc {tm1_level * vddd}
vtm0 tm0_drive 0 dc {tm0_level * vddd}

* EDGE OFFSET
* A bench current across Rref puts an offset in series with the OTA's minus input, as in a
* part trimmed to either edge of the range. It returns at REFSW, so it passes neither the
* closed switch nor Rtest, where it would move T and with it the injected voltage.
iedge xdut.xana.refsw xdut.xana.xcore.refin dc {edge_current}

* CONTROLLER STATE
* Each .ic holds the slave node of the flip-flop whose Q is named in the comment, with the
* instance numbers of the synthesised netlist. A figure is printed only if the selects show
* the mode that was set.
.param q_sel_sense_b=0 q_sel_short=0 q_sel_inject=0 q_inj_en=0
.param q_current0=0 q_current1=0 q_target0=0 q_target1=0
.ic v(xdut.xctrl.xu45.net5)={q_sel_sense_b * vddd}   ; sel_sense, inverted
.ic v(xdut.xctrl.xu44.net5)={q_sel_short * vddd}     ; sel_short
.ic v(xdut.xctrl.xu43.net5)={q_sel_inject * vddd}    ; sel_inject
.ic v(xdut.xctrl.xu42.net5)={q_inj_en * vddd}        ; inj_en
.ic v(xdut.xctrl.xu40.net5)={q_current0 * vddd}      ; current0
.ic v(xdut.xctrl.xu41.net5)={q_current1 * vddd}      ; current1
.ic v(xdut.xctrl.xu38.net5)={q_target0 * vddd}       ; target0
.ic v(xdut.xctrl.xu39.net5)={q_target1 * vddd}       ; target1
.ic v(xdut.xctrl.xu36.net5)=0                        ; gap0
.ic v(xdut.xctrl.xu37.net5)=0                        ; gap1
.ic v(xdut.xctrl.xu46.net5)={tm0_level * vddd}       ; tm_meta0
.ic v(xdut.xctrl.xu47.net5)={tm1_level * vddd}       ; tm_meta1
.ic v(xdut.xctrl.xu48.net5)={tm0_level * vddd}       ; tm_sync0
.ic v(xdut.xctrl.xu49.net5)={tm1_level * vddd}       ; tm_sync1

.options method=gear trtol=1
.tran 1n 20n

* The first point reads Rref at the corner, and the current is then sized for an offset of
* exactly 3.75 mV. The trim code is the edge code that cancels the offset at OUT (31 for
* +3.75 mV, 1 for -3.75 mV). Each edge then runs sense at zero current, and short and inject
* with 2.5 A in the shunt, with the figures of the testmode bench.
.control
save v(vddd) v(out) v(inp) v(xdut.xana.t) v(xdut.xana.refsw) v(xdut.xana.xcore.refin) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.sel_inject) v(xdut.inj_en)
let rref = vector(2)
let short_errors = vector(2)
let inject_errors = vector(2)
let offsets = vector(2)
let modes = vector(2)
let values = vector(4)
let selects = vector(3)
let point = 0
run
let offset_voltage = v(xdut.xana.xcore.refin) - v(xdut.xana.refsw)
meas tran offset_now find offset_voltage at=20n
let rref[0] = offset_now / 1.875u
foreach sign -1 1
  let current_now = $sign * 3.75m / rref[0]
  alterparam edge_current = $&current_now
  let code_now = 16 + $sign * 15
  alterparam trim = $&code_now
  alterparam load = 0
  alterparam tm0_level = 0
  alterparam tm1_level = 0
  alterparam q_sel_sense_b = 0
  alterparam q_sel_short = 0
  alterparam q_sel_inject = 0
  alterparam q_inj_en = 0
  alterparam q_current0 = 0
  alterparam q_current1 = 0
  alterparam q_target0 = 0
  alterparam q_target1 = 0
  reset
  run
  let offset_voltage = v(xdut.xana.xcore.refin) - v(xdut.xana.refsw)
  meas tran logic_high find v(vddd) at=20n
  meas tran out_now find v(out) at=20n
  meas tran offset_now find offset_voltage at=20n
  meas tran select_now find v(xdut.sel_sense) at=20n
  let values[0] = out_now
  let offsets[point] = offset_now * 1e3
  let selects[0] = select_now gt 0.5 * logic_high

  alterparam load = 2.5
  alterparam tm0_level = 1
  alterparam q_sel_sense_b = 1
  alterparam q_sel_short = 1
  alterparam q_current0 = 1
  alterparam q_target0 = 1
  reset
  run
  meas tran logic_high find v(vddd) at=20n
  meas tran out_now find v(out) at=20n
  meas tran select_now find v(xdut.sel_short) at=20n
  let values[1] = out_now
  let selects[1] = select_now gt 0.5 * logic_high

  alterparam tm0_level = 0
  alterparam tm1_level = 1
  alterparam q_sel_short = 0
  alterparam q_current0 = 0
  alterparam q_target0 = 0
  alterparam q_sel_inject = 1
  alterparam q_inj_en = 1
  alterparam q_current1 = 1
  alterparam q_target1 = 1
  reset
  run
  let test_voltage = v(inp) - v(xdut.xana.t)
  meas tran logic_high find v(vddd) at=20n
  meas tran out_now find v(out) at=20n
  meas tran drop_now find test_voltage at=20n
  meas tran select_now find v(xdut.sel_inject) at=20n
  meas tran enable_now find v(xdut.inj_en) at=20n
  let values[2] = out_now
  let values[3] = drop_now
  let selects[2] = (select_now gt 0.5 * logic_high) and (enable_now gt 0.5 * logic_high)

  let modes[point] = selects[0] and selects[1] and selects[2]
  let short_errors[point] = abs(values[1] - values[0]) / 20 * 1e6
  let inject_errors[point] = abs((values[2] - values[1]) / (20 * values[3]) - 1) * 100
  let point = point + 1
end
if modes[0] and modes[1]
  let short_edge_error_uv = vecmax(short_errors)
  let inject_edge_error_pct = vecmax(inject_errors)
  let edge_offset_low_mv = offsets[0]
  let edge_offset_high_mv = offsets[1]
  print short_edge_error_uv inject_edge_error_pct edge_offset_low_mv edge_offset_high_mv
else
  echo "testedge: the selects did not show the mode that was set, so no figure is printed"
end
.endc
.end
