Kisrail transfer from 0 to 50 mV in 0.5 mV steps
.include env.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* The line through both end points takes out gain and offset, so what is left is the
* nonlinearity alone, input-referred by that line's slope. The error against the ideal transfer
* keeps every term and is given in percent of the 1 V output span.
.control
save v(out) v(rail) v(shunt_lo)
dc iload 0 5 0.05
let drop = v(rail) - v(shunt_lo)
let last = length(drop) - 1
let end_slope = (v(out)[last] - v(out)[0]) / (drop[last] - drop[0])
let line = v(out)[0] + end_slope * (drop - drop[0])
let nonlinearity = (v(out) - line) / end_slope
let inl_uv = 1e6 * vecmax(abs(nonlinearity))
let ideal_error = (v(out) - 0.3 - 20 * drop) * 100
let error_span_pct = vecmax(abs(ideal_error))
let points = length(drop)
print inl_uv error_span_pct end_slope points
set wr_singlescale
set wr_vecnames
wrdata linearity.txt drop v(out)
.endc
.end
