Kisrail VDDD absent and returning
.include env.spice

* STIMULUS
* The controller is in short mode, then VDDD drops to 0 V for 50 us with TM at 00, RST_N high
* and CLK stopped, and returns over 2 us. The detector must hold sense mode and trim code 16
* while VDDD is absent and reset the controller when it returns.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0 pwl(0 0 1u 0 1.5u {-vddd} 51.5u {-vddd} 53.5u 0)
iload shunt_lo 0 dc 2.5
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc {vddd}
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc {vddd} pwl(0 {vddd} 0.3u {vddd} 0.301u 0)

* CONTROLLER IN SHORT MODE
* Registers start in the short-mode state that a burst from sense leaves. Each .ic holds the
* slave node of the flip-flop whose Q is named in the comment, with the instance numbers of
* the synthesised netlist, so the figures are printed only if sel_short is high at the start.
.ic v(xdut.xctrl.xu45.net5)={vddd}   ; sel_sense, inverted
.ic v(xdut.xctrl.xu44.net5)={vddd}   ; sel_short
.ic v(xdut.xctrl.xu43.net5)=0        ; sel_inject
.ic v(xdut.xctrl.xu42.net5)=0        ; inj_en
.ic v(xdut.xctrl.xu40.net5)={vddd}   ; current0
.ic v(xdut.xctrl.xu41.net5)=0        ; current1
.ic v(xdut.xctrl.xu38.net5)={vddd}   ; target0
.ic v(xdut.xctrl.xu39.net5)=0        ; target1
.ic v(xdut.xctrl.xu36.net5)=0        ; gap0
.ic v(xdut.xctrl.xu37.net5)=0        ; gap1
.ic v(xdut.xctrl.xu46.net5)={vddd}   ; tm_meta0
.ic v(xdut.xctrl.xu47.net5)=0        ; tm_meta1
.ic v(xdut.xctrl.xu48.net5)={vddd}   ; tm_sync0
.ic v(xdut.xctrl.xu49.net5)=0        ; tm_sync1

* A truncation tolerance of 1 (7 by default) keeps the steps short enough at the supply and
* logic edges, where the default stopped with a timestep too small.
.options method=gear trtol=1

* Nothing moves while VDDD is absent, so the step may grow to 0.5 us there.
.tran 10n 60u 0 0.5u

* Error is OUT against 0.3 V + 20 Vs, as a share of the 1 V full scale. POR_N is read when
* VDDD is back at 75%, where the controller works, so a low value shows that it is reset.
.control
save v(rail) v(shunt_lo) v(out) v(vddd) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.por_n)
run
let ideal = 0.3 + 20 * (v(rail) - v(shunt_lo))
let error_pct = abs(v(out) - ideal) * 100
meas tran logic_high find v(vddd) at=0.5u
meas tran short_start find v(xdut.sel_short) at=0.5u
meas tran short_out find v(out) at=0.9u
meas tran absent_error_pct max error_pct from=6.5u to=51.5u
meas tran return_error_pct max error_pct from=58u to=60u
meas tran sense_after find v(xdut.sel_sense) at=59.9u
meas tran short_after find v(xdut.sel_short) at=59.9u
let vddd_share = v(vddd) / logic_high
meas tran por_back_v find v(xdut.por_n) when vddd_share=0.75 rise=1
if short_start gt 0.5 * logic_high
  print short_out absent_error_pct return_error_pct sense_after short_after por_back_v
else
  echo "vddd: sel_short was not high before VDDD dropped, so no figure is printed"
end
.endc
.end
