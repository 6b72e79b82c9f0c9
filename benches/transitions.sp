Kisrail mode transitions and resets with the rail moving
.include env.spice

* STIMULUS
* The rail carries a 10 mV sine at 750 kHz throughout. At the 40 dB floor of the rail
* rejection at 1 MHz that is 0.1 mV input-referred (2 mV at OUT), a fifth of the recovery band,
* so the rail alone cannot use up the band. At 750 kHz a 2 us break of the 1 MHz clock spans
* 1.5 periods, so the rail can move by its whole swing while REFIN floats.
vcm rail_stim rail_source dc 0 sin(0 10m 750k)
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 0

* EVENT CHAINS
* The row sets chain. Chain 1 clocks at 50 MHz in slots of 2.4 us: reset in sense at 0.3 us,
* then short 2.7, inject 5.1, sense 7.5, inject 9.9, short 12.3, reset in short 14.7,
* inject 17.1, reset in inject 19.5, short 21.9 and sense 24.3. RST_N pulses for 50 ns and TM
* goes to 00 20 ns into the pulse, so that a later burst keeps sense. Where both TM pins
* change, TM0 moves 10 ns after TM1. No two logic edges coincide, because runs stopped with
* a timestep too small where two pins switched together. Chain 2 clocks at 1 MHz in slots
* of 6.4 us: short 0.3 us, inject 6.7, sense 13.1, inject 19.5, short 25.9 and sense 32.3.
* Resets do not depend on the clock and run in chain 1 only. Each TM change is followed by
* exactly 6 rising edges. The sources of the other chain are delayed past the end of the run,
* so they set no breakpoints.
vchain chain_flag 0 dc {chain}
vrst rst_drive rst_pulses dc 0 pwl(0 0 0.1u 0 0.101u {vddd})
vrstfast rst_pulses 0 dc 0 pwl(0 0 0.3u 0 0.301u {-vddd} 0.35u {-vddd} 0.351u 0 14.7u 0 14.701u {-vddd}
+ 14.75u {-vddd} 14.751u 0 19.5u 0 19.501u {-vddd} 19.55u {-vddd} 19.551u 0) td={chain - 1}
vtm1 tm1_drive tm1_slow dc 0 pwl(0 0 5.1u 0 5.101u {vddd} 7.5u {vddd} 7.501u 0 9.9u 0 9.901u {vddd}
+ 12.3u {vddd} 12.301u 0 17.1u 0 17.101u {vddd} 19.52u {vddd} 19.521u 0) td={chain - 1}
vtm1slow tm1_slow 0 dc 0 pwl(0 0 6.7u 0 6.701u {vddd} 13.1u {vddd} 13.101u 0 19.5u 0 19.501u {vddd}
+ 25.9u {vddd} 25.901u 0) td={2 - chain}
vtm0 tm0_drive tm0_slow dc 0 pwl(0 0 2.7u 0 2.701u {vddd} 5.11u {vddd} 5.111u 0 12.31u 0 12.311u {vddd}
+ 14.72u {vddd} 14.721u 0 21.9u 0 21.901u {vddd} 24.3u {vddd} 24.301u 0) td={chain - 1}
vtm0slow tm0_slow 0 dc 0 pwl(0 0 0.3u 0 0.301u {vddd} 6.71u {vddd} 6.711u 0 25.91u 0 25.911u {vddd}
+ 32.3u {vddd} 32.301u 0) td={2 - chain}
vclk1 clk_drive clk2 dc 0 pulse(0 {vddd} {2.72u + chain - 1} 1n 1n 9n 20n 6)
vclk2 clk2 clk3 dc 0 pulse(0 {vddd} {5.12u + chain - 1} 1n 1n 9n 20n 6)
vclk3 clk3 clk4 dc 0 pulse(0 {vddd} {7.52u + chain - 1} 1n 1n 9n 20n 6)
vclk4 clk4 clk5 dc 0 pulse(0 {vddd} {9.92u + chain - 1} 1n 1n 9n 20n 6)
vclk5 clk5 clk6 dc 0 pulse(0 {vddd} {12.32u + chain - 1} 1n 1n 9n 20n 6)
vclk6 clk6 clk7 dc 0 pulse(0 {vddd} {17.12u + chain - 1} 1n 1n 9n 20n 6)
vclk7 clk7 clk8 dc 0 pulse(0 {vddd} {21.92u + chain - 1} 1n 1n 9n 20n 6)
vclk8 clk8 clk9 dc 0 pulse(0 {vddd} {24.32u + chain - 1} 1n 1n 9n 20n 6)
vclk9 clk9 clk10 dc 0 pulse(0 {vddd} {0.4u + 2 - chain} 1n 1n 499n 1u 6)
vclk10 clk10 clk11 dc 0 pulse(0 {vddd} {6.8u + 2 - chain} 1n 1n 499n 1u 6)
vclk11 clk11 clk12 dc 0 pulse(0 {vddd} {13.2u + 2 - chain} 1n 1n 499n 1u 6)
vclk12 clk12 clk13 dc 0 pulse(0 {vddd} {19.6u + 2 - chain} 1n 1n 499n 1u 6)
vclk13 clk13 clk14 dc 0 pulse(0 {vddd} {26u + 2 - chain} 1n 1n 499n 1u 6)
vclk14 clk14 0 dc 0 pulse(0 {vddd} {32.4u + 2 - chain} 1n 1n 499n 1u 6)

* A truncation tolerance of 1 (7 by default) and a short maximum step keep ngspice going at
* the logic edges. Edges that follow a quiet stretch stopped runs with a timestep too small,
* so chain 2, whose clock is quiet for 0.5 us between edges, steps at most 2 ns, and chain 1
* at most 5 ns, since 10 ns stopped at the reset in inject at tt.
.options method=gear trtol=1
.tran 1n {26.7u * (2 - chain) + 38.7u * (chain - 1)} 0 {5n * (2 - chain) + 2n * (chain - 1)}

* Recovery is the time from the new select's rise (from RST_N's fall for the reset in sense)
* to the last time within the slot that OUT lies more than 10 mV (0.5 mV input-referred) from
* the value of the new mode. That value is the zero-current output in sense and short, the
* load being zero, and that plus 20 times the test-resistor voltage in inject. A slot leaves
* at least 2.2 us after the select, so a recovery that misses 2 us reads above it, and a
* select that does not rise within its slot reads as the whole slot. The breaks are the spans
* with every select low.
.control
save v(chain_flag) v(vddd) v(out) v(inp) v(inn) v(xdut.xana.t) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.sel_inject) v(xdut.xana.xcore.refin) v(xdut.xana.xcore.g)
run
meas tran chain_now find v(chain_flag) at=0
meas tran logic_high find v(vddd) at=0
meas tran out_zero find v(out) at=0
let half = 0.5 * logic_high
let test_voltage = v(inp) - v(xdut.xana.t)
if chain_now < 1.5
  compose starts values 0.3e-6 2.7e-6 5.1e-6 7.5e-6 9.9e-6 12.3e-6 14.7e-6 17.1e-6 19.5e-6 21.9e-6 24.3e-6 26.7e-6
  compose modes values 0 2 3 1 3 2 1 3 1 2 1
  meas tran test_drop find test_voltage at=7.45u
  let inject_window = ((time ge 5.1u) and (time lt 7.5u)) + ((time ge 9.9u) and (time lt 12.3u)) + ((time ge 17.1u) and (time lt 19.5u))
else
  compose starts values 0.3e-6 6.7e-6 13.1e-6 19.5e-6 25.9e-6 32.3e-6 38.7e-6
  compose modes values 2 3 1 3 2 1
  meas tran test_drop find test_voltage at=13.05u
  let inject_window = ((time ge 6.7u) and (time lt 13.1u)) + ((time ge 19.5u) and (time lt 25.9u))
end
let slots = length(modes)
let expected = out_zero + 20 * test_drop * inject_window
let outside = abs(v(out) - expected) gt 0.01
let recoveries = vector(slots)
let slot = 0
while slot < slots
  let start = starts[slot]
  let finish = starts[slot + 1]
  let mode = modes[slot]
  if mode eq 0
    let rise = start
  else
    let select = v(xdut.sel_sense) * (mode eq 1) + v(xdut.sel_short) * (mode eq 2) + v(xdut.sel_inject) * (mode eq 3)
    let select_rise = 1
    meas tran select_rise when select=$&half rise=1 td=$&start
    let rise = select_rise
  end
  let late = outside * (time ge rise) * (time lt finish) * time
  let last = vecmax(late)
  let recoveries[slot] = (last - rise) * (last gt rise) * 1e6
  if rise ge finish
    let recoveries[slot] = (finish - start) * 1e6
  end
  let slot = slot + 1
end
let recovery_us = vecmax(recoveries)

let open = (v(xdut.sel_sense) lt half) and (v(xdut.sel_short) lt half) and (v(xdut.sel_inject) lt half)
let refin_step = v(xdut.xana.xcore.refin) - v(inn)
let refin_break_max_v = vecmax(open * v(xdut.xana.xcore.refin) - (1 - open) * 10)
let refin_break_min_v = vecmin(open * v(xdut.xana.xcore.refin) + (1 - open) * 10)
let g_break_max_v = vecmax(open * v(xdut.xana.xcore.g) - (1 - open) * 10)
let g_break_min_v = vecmin(open * v(xdut.xana.xcore.g) + (1 - open) * 10)
let refin_break_step_mv = vecmax(open * abs(refin_step)) * 1e3
print recovery_us refin_break_max_v refin_break_min_v g_break_max_v g_break_min_v refin_break_step_mv
echo "recovery of each slot in us:" $&recoveries
.endc
.end
