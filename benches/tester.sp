Kisrail production test flow through short and inject modes with the trim
.include env.spice

* STIMULUS
* Each pass starts in reset with TM at 00 and 2.5 A in the shunt (25 mV). RST_N rises at 0.1 us
* and TM goes to 01 at 0.2 us, followed by 6 clock edges at 50 MHz from 0.22 us. The second pass
* goes on to 5 A at 1.5 us and to TM 10 at 2.5 us, with 6 more edges from 2.53 us. TM0 falls
* 10 ns after TM1 rises, because runs stopped with a timestep too small where two pins switched
* together.
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 2.5 pwl(0 2.5 1.5u 2.5 1.51u 5)
vrst rst_drive 0 dc 0 pwl(0 0 0.1u 0 0.101u {vddd})
vtm1 tm1_drive 0 dc 0 pwl(0 0 2.5u 0 2.501u {vddd})
vtm0 tm0_drive 0 dc 0 pwl(0 0 0.2u 0 0.201u {vddd} 2.51u {vddd} 2.511u 0)
vclk1 clk_drive clk2 dc 0 pulse(0 {vddd} 0.22u 1n 1n 9n 20n 6)
vclk2 clk2 0 dc 0 pulse(0 {vddd} 2.53u 1n 1n 9n 20n 6)

* PART OFFSET
* A bench current across Rref (2 kOhm) stands in for the input offset of a mismatched part, as
* in the testedge bench, so the trim code lands away from 16 and a wrong sign in the trim
* arithmetic doubles the offset instead of removing it. OUT rises by about 20 x part_offset.
.param part_offset=1.2m
ioffset xdut.xana.refsw xdut.xana.xcore.refin dc {-part_offset / 2k}

* A truncation tolerance of 1 (7 by default) and a 10 ns maximum step keep ngspice going at the
* logic edges, as in the transitions bench.
.options method=gear trtol=1

* Each reading is the mean over 100 ns (40 ns in sense) that ends at the next event, about 1 us
* after the select rose or the load moved. The select code adds sense 1, short 2, inject 4 and
* inj_en 8 over the outputs that are high, and figures are printed only if every reading saw
* the mode that it expects.
.control
save v(vddd) v(out) v(inp) v(inn) v(xdut.xana.t) v(xdut.sel_sense) v(xdut.sel_short) v(xdut.sel_inject) v(xdut.inj_en)
* A vector made after a run belongs to that run's plot and is gone after the next run, so the
* values that outlive a pass are kept in vectors made here: the short reading at code 16, its
* select code, the trim code, the measured DAC step and the first code, then the pass flags.
let first = vector(5)
let first[3] = 0
let again = vector(2)
let again[0] = 1
let again[1] = 0

* FIRST PASS AT CODE 16
tran 1n 1.5u 0 10n
meas tran logic_high find v(vddd) at=0
let half = 0.5 * logic_high
let selects = (v(xdut.sel_sense) gt half) + 2 * (v(xdut.sel_short) gt half) + 4 * (v(xdut.sel_inject) gt half) + 8 * (v(xdut.inj_en) gt half)
meas tran out_pretrim avg v(out) from=1.4u to=1.5u
meas tran code_pretrim find selects at=1.49u
let first[0] = out_pretrim
let first[1] = code_pretrim

* TRIM CODE
let short_pretrim_uv = (first[0] - 0.3) / 20 * 1e6
let trim_code = 16 - nint(short_pretrim_uv / 250)
if trim_code < 0
  let trim_code = 0
end
if trim_code > 31
  let trim_code = 31
end
let first[2] = trim_code
let first[4] = trim_code
alterparam trim = $&trim_code
reset

* SECOND PASS AT THE TRIM CODE
* The DAC step follows the sheet resistance of Rin, so the code from the nominal step can miss
* by one where the offset is large. The two short readings give the part's own step, and a
* code that it moves is run once more from reset.
while again[0] > 0.5
  tran 1n 3.7u 0 10n
  meas tran logic_high find v(vddd) at=0
  let half = 0.5 * logic_high
  let selects = (v(xdut.sel_sense) gt half) + 2 * (v(xdut.sel_short) gt half) + 4 * (v(xdut.sel_inject) gt half) + 8 * (v(xdut.inj_en) gt half)
  let input_voltage = v(inp) - v(inn)
  let test_voltage = v(inp) - v(xdut.xana.t)
  meas tran out_sense avg v(out) from=0.15u to=0.19u
  meas tran input_sense avg input_voltage from=0.15u to=0.19u
  meas tran code_sense find selects at=0.19u
  meas tran out_trimmed avg v(out) from=1.4u to=1.5u
  meas tran code_trimmed find selects at=1.49u
  meas tran out_full avg v(out) from=2.4u to=2.5u
  meas tran code_full find selects at=2.49u
  meas tran out_inject avg v(out) from=3.6u to=3.7u
  meas tran test_drop avg test_voltage from=3.6u to=3.7u
  meas tran code_inject find selects at=3.69u
  let again[0] = 0
  if again[1] < 0.5 and first[2] <> 16
    let first[3] = (out_trimmed - first[0]) / 20 * 1e6 / (first[2] - 16)
    let refined_code = first[2] - nint((out_trimmed - 0.3) / 20 * 1e6 / first[3])
    if refined_code < 0
      let refined_code = 0
    end
    if refined_code > 31
      let refined_code = 31
    end
    if refined_code <> first[2]
      let first[2] = refined_code
      let again[0] = 1
      alterparam trim = $&refined_code
      reset
    end
  end
  let again[1] = 1
end

* FIGURES
let short_pretrim_uv = (first[0] - 0.3) / 20 * 1e6
let first_code = first[4]
let trim_code = first[2]
let modes_ok = (first[1] eq 2) and (code_sense eq 1) and (code_trimmed eq 2) and (code_full eq 2) and (code_inject eq 12)
if modes_ok
  let sense_gain_error_pct = abs((out_sense - out_trimmed) / (20 * input_sense) - 1) * 100
  let short_trimmed_uv = abs(out_trimmed - 0.3) / 20 * 1e6
  let short_load_shift_uv = abs(out_full - out_trimmed) / 20 * 1e6
  let inject_step_v = out_inject - out_full
  let test_voltage_mv = test_drop * 1e3
  let inject_error_pct = abs(inject_step_v / (20 * test_drop) - 1) * 100
  print short_pretrim_uv first_code trim_code sense_gain_error_pct short_trimmed_uv short_load_shift_uv
  print inject_step_v test_voltage_mv inject_error_pct
  if first[4] <> 16
    let trim_step_uv = first[3]
    print trim_step_uv
  end
else
  echo "tester: a reading did not see the mode that it expects, so no figure is printed"
end
.endc
.end
