Kisrail test modes with the controller holding each mode
.include env.spice

* STIMULUS
* Each mode is an operating point with the controller's registers in that mode and the clock
* stopped, so the figures are settled values. The transitions into each mode are the
* transitions bench's.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
.param load=0 tm1_level=0 tm0_level=0
iload shunt_lo 0 dc {load}
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc {vddd}
vtm1 tm1_drive 0 dc {tm1_level * vddd}
vtm0 tm0_drive 0 dc {tm0_level * vddd}

* CONTROLLER STATE
* Each .ic holds the slave node of the flip-flop whose Q is named in the comment, with the
* instance numbers of the synthesised netlist. TM and its synchroniser agree, so nothing is
* pending. A figure is printed only if the selects show the mode that was set.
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

* The transient only releases the .ic values and shows that the registers keep them.
.options method=gear trtol=1
.tran 1n 20n

* Sense at zero current, then short and inject with 2.5 A in the shunt.
.control
save v(vddd) v(out) v(inp) v(xdut.xana.t) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.sel_inject) v(xdut.inj_en)
let values = vector(4)
let selects = vector(3)
run
meas tran logic_high find v(vddd) at=20n
meas tran out_now find v(out) at=20n
meas tran select_now find v(xdut.sel_sense) at=20n
let values[0] = out_now
let selects[0] = select_now gt 0.5 * logic_high

alterparam load=2.5
alterparam tm0_level=1
alterparam q_sel_sense_b=1
alterparam q_sel_short=1
alterparam q_current0=1
alterparam q_target0=1
reset
run
meas tran logic_high find v(vddd) at=20n
meas tran out_now find v(out) at=20n
meas tran select_now find v(xdut.sel_short) at=20n
let values[1] = out_now
let selects[1] = select_now gt 0.5 * logic_high

alterparam tm0_level=0
alterparam tm1_level=1
alterparam q_sel_short=0
alterparam q_current0=0
alterparam q_target0=0
alterparam q_sel_inject=1
alterparam q_inj_en=1
alterparam q_current1=1
alterparam q_target1=1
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

if selects[0] and selects[1] and selects[2]
  let short_error_uv = abs(values[1] - values[0]) / 20 * 1e6
  let inject_error_pct = abs((values[2] - values[1]) / (20 * values[3]) - 1) * 100
  print short_error_uv inject_error_pct
else
  echo "testmode: the selects did not show the mode that was set, so no figure is printed"
end
.endc
.end
