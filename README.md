# Kisrail

Kisrail is a high-side current-sense front end for IHP SG13G2. It reads the drop across a
10 mOhm shunt in a 1.0 to 1.32 V core rail, 0 to 50 mV at full scale, and hands it to an
on-chip ADC input of 2 pF as OUT = 0.3 V + 20 x the drop. It runs from a 3.0 to 3.6 V supply
on sg13_hv devices over a -20 to 110 C junction, and has a production test mode that shorts
the input or injects a known 25 mV step.

The channel is a current-mode stage. A PMOS-input folded-cascode OTA forces the shunt drop
across Rin (2 kOhm), and an sg13_hv NMOS (MN) carries that current into Rout (10 kOhm)
returned to VREF. A pedestal of 3 uA keeps the loop on at zero current. A two-stage Miller
buffer of gain 4 about VREF completes the 20 V/V. A 5-bit current DAC trims the offset in
steps of 0.25 mV, and a mode controller moves the OTA's reference input between the shunt's
load side (sense), its supply side (short) and the foot of an on-chip test resistor (inject).

```
 rail ─ INP ──┬──────────────┬─────────────────┐
         │    Rin 2k         Rtest 10k         │
       shunt  │              │                 │
       10 mΩ  A ─(+)         T ── 2.5 uA       │
         │    │    OTA ─ G        (inject)     │
 load ── INN  │  ┌─(-)                         │
         │    │  REFIN ─ Rref 2k ─ REFSW ─┬─ SW_sense ─ INN
         │    │                           ├─ SW_short ─ INP
         │    │                           └─ SW_inject ─ T
         │   MN (gate G) ── MID ── Rout 10k ── VREF
         │    3 uA pedestal into A, out of MID, trim DAC at MID
         │   MID ── buffer x4 about VREF ── OUT (2 pF ADC input)
```

## Views

| View | File or target |
|---|---|
| schematic | spice/ (one block a file; kisrail_ana and kisrail are the analog and IP tops) |
| layout | layout/kisrail_core.py, layout/kisrail_buf.py and layout/kisrail_dac.py (the core, the buffer and the trim DAC); `make layout` writes build/gds/; pictures in layout/ |
| extracted netlist | written by `signoff run` on signoff/kisrail_core.toml and signoff/kisrail_blocks.toml into build/signoff/ (capacitance only, not committed) |
| model | model/kisrail.va (Verilog-A, OpenVAF), fitted at each corner by scripts/model.py (bench `model`) |
| RTL | rtl/kisrail_ctrl.sv; `make controller` synthesises it to kit cells in build/rtl/ |
| routed controller | `make flow` runs the stock OpenROAD flow (flow/, scripts/flow.py) into build/flow/ (not committed) |
| datasheet | doc/datasheet.rst, with curves from `make plots` in doc/plots/ |
| tester procedure | doc/tester_procedure.rst, run as the bench `tester` |

## Results

The figures below come from one run of .ci/run on a clean clone of commit 3c882ee (2026-12-26, 06:20 UTC) with an empty
HOME, that is `signoff run` on the three configurations. The core, the buffer and the trim
DAC are simulated as the capacitance-only extractions of their layouts in every row, and the
other blocks as schematics with junction areas and estimated wire loads, with the controller
as kit standard cells where it acts and its outputs held in reset through resistors where it
does not (see Bench times). The corners are tt, ss_cold, ss_hot and ff_cold, both rail ends
where a row asks for them, and 20 mismatch samples for gain and offset. The worst value is
given with the corner where it fell. The run ended in SIGNOFF OPEN for the channel, whose two open rows are the overload peaks in signoff/pending, and SIGNOFF PASS for the drawn core and for the other drawn blocks. The stretch row of noise is met.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| channel error, typical | 2 % | 0.228 % | tt | met |
| channel error, every corner and rail end | 2 % | 0.229 % | tt, rail 1.0 V | met |
| gain with mismatch | 19.6 to 20.4 V/V | 19.903 to 20.231 V/V over 160 runs | ff_cold, rail 1.32 V | met |
| offset after trim, with mismatch | 500 uV | 189.0 uV over 60 samples | ff_cold | met |
| offset before trim | reported | 950.0 uV | 60 samples | reported |
| CMRR at DC | 70 dB | 116.2 dB | ff_cold, rail 1.0 V | met |
| CMRR at 1 MHz | 40 dB | 61.7 dB | ss_hot, rail 1.32 V | met |
| PSRR at DC | 60 dB | 85.5 dB | ss_hot, rail 1.0 V | met |
| PSRR at 1 MHz | 30 dB | 42.0 dB | ss_hot, rail 1.0 V | met |
| settling to 1%, 10% to 90% step | 1000 ns | 263 ns | ss_hot, rail 1.32 V | met |
| phase margin, OTA loop | 55 deg | 69.7 deg | ff_cold | met |
| phase margin, buffer | 55 deg | 61.4 deg | ff_cold | met |
| start-up (VDD ramped in 1 us, VDDD up) | 10 us | 4.64 us | ss_cold | met |
| node A capacitance at 1 MHz | 0.8 pF | 0.529 pF | ff_cold | met |
| inject step error | 1 % | 0.200 % | ff_cold, rail 1.32 V | met |
| short error, input-referred | 500 uV | 0.030 uV | ff_cold, rail 1.32 V | met |
| supply current | 350 uA | 236.9 uA | tt | met |
| input noise, 1 kHz to 1 MHz (stretch) | 20 uVrms | 17.15 uVrms | tt | met |
| OTA open-loop gain (own row) | 76 dB | 94.3 dB | ss_hot | met |
| rail headroom at full scale (own row) | 0.1 V | 0.365 V | ss_hot | met |
| PSRR at DC against the offset budget (own row) | 75 dB | 85.5 dB | ss_hot, rail 1.0 V | met |
| phase margin at a trim edge (own row) | 55 deg | 71.3 deg | ff_cold | met |
| start-up at a trim edge, VDD ramped in 1 us, VDDD up (own row) | 10 us | 4.65 us | ss_cold | met |
| highest OUT during start-up, VDD ramped in 1 us, VDDD up (own row) | 1.4 V | 1.304 V | ss_hot | met |
| highest OUT, drop stepped to 100 mV (own row) | 1.4 V | 1.418 V | ss_cold | missed, pending |
| highest OUT, drop at 250 mV, stepped and through the VDD ramp (own row) | 1.4 V | 1.470 V | tt (the VDD ramp) | missed, pending |
| recovery from overload (own row) | 1 us | 0.586 us | ss_hot | met |
| clamp current at OUT = 1.33 V (own row) | 1 uA | 0.0067 uA | ss_hot | met |
| I(INP) + I(INN) with VDD off (own row) | 1 uA | 122 pA | ff_cold | met |
| error with VDDD absent and after it returns (own rows) | 2 % | 0.155 % | ss_cold | met |
| error after VDDD returns, flip-flops preset (own row) | 2 % | 0.188 % | tt (tt, ss_hot) | met |
| recovery after every mode transition and reset, 50 MHz (own row) | 2 us | 0.212 us | tt | met |
| short error at a trim edge (own row) | 500 uV | 0.955 uV | tt (tt, ss_hot) | met |
| inject step error at a trim edge (own row) | 1 % | 0.180 % | tt (tt, ss_hot) | met |
| model gain against the transistors | 1 % | 0.105 % | ss_cold | met |
| controller bench failures (RTL in Icarus around the fitted model) | 0 | 0 | tt | met |
| unknown outputs after reset (Icarus) | 0 | 0 | tt | met |
| setup slack of the routed controller, slow and fast, 5% derate | 0 ns | 14.57 ns | flow (slow corner) | met |
| hold slack of the routed controller, slow and fast, 5% derate | 0 ns | 0.110 ns | flow (fast corner) | met |
| violations after detailed routing | 0 | 0 | flow | met |
| tester: short reading after trim (own row) | 198 uV | 43.5 uV | tt | met |
| tester: short reading, 2.5 A to 5 A (own row) | 400 uV | 0.055 uV | tt | met |
| tester: inject step error (own row) | 0.6 % | 0.179 % | tt | met |
| tester: sense gain error (own row) | 1.5 % | 0.178 % | tt | met |
| tester: inject step window (own row) | 0.45 to 0.59 V | 0.517 V | tt | met |

The channel error and the gain rose by about 0.08 % against the run of the earlier design,
because the buffer's divider now draws 12.9 uA at 1.33 V through the 100 Ohm VREF source, and
the mismatch draws of the gain and offset samples differ, since the benches that hold the
controller place fewer devices. The rows inject and short hold each test mode by presetting
the controller's registers with the clock stopped, and the transitions bench enters every
mode through the clock and the break. Its row runs at 50 MHz and tt in CI. The tester bench
runs the production procedure of doc/tester_procedure.rst once at tt, clocking the controller
through each mode change.

The overload rows are the two that are missed: the clamp holds OUT near 1.35 V in a steady
overload and stays off in range over mismatch, but its threshold follows VREF, which the
returned current lifts. Three attempts are recorded in doc/failures.rst and the rows stand in
signoff/pending.

The model's row compares the gain of model/kisrail.va, fitted at each corner from block runs,
with the transistors' gain at the same corner. The controller's rows come from the RTL in
Icarus, not from a netlist, and the flow's rows from the kit's stock OpenROAD flow at its slow
and fast Liberty corners. The four planted faults were each caught: the buffer's divider one unit short by gain_typical (17.54 V/V), the buffer's Miller capacitor at half size by pm_buffer (40.7 deg at ff_cold), a mode change with no break by logic_bench (44 failures) and the Rout serpentine of the core's layout started at the wrong end by tester_inject (19.78 %), as well as by LVS in the core's configuration. Both buffer faults are slips in the layout script as well as in the schematic, built by `make layout`. The Miller fault also moves the model's fitted buffer pole from 5.75 to 19.17 MHz at tt (model bench on the patched copy, outside CI).

The drawn blocks alone (configurations kisrail_core and kisrail_blocks, extracted) have zero
DRC errors and match in LVS, and the own rule script finds no LU.b or wide-metal spacing
violation on any of them. The core has 85 devices and 11 ports matching and 1124 fF of wiring, the buffer 68 devices and 8 ports and 1431 fF, the DAC 188 devices and 15 ports and 1814 fF. The buffer's gain alone is 4.000 V/V at every corner (3.98 to 4.02), and the DAC's 31 steps lie between 124.97 and 125.04 nA, within 0.081 nA of 125 nA (62.5 nA allowed). Node A and the DR1 time constants, from the core bench:

| Corner | C_A (pF) | C_REFIN (pF) | Rin C_A (ns) | (Rref + Rsw) C_REFIN (ns) | Difference (ns) |
|---|---|---|---|---|---|
| tt | 0.517 | 0.431 | 1.037 | 0.986 | 0.050 |
| ss_cold | 0.522 | 0.436 | 1.142 | 1.103 | 0.038 |
| ss_hot | 0.507 | 0.418 | 1.130 | 1.118 | 0.013 |
| ff_cold | 0.527 | 0.443 | 0.951 | 0.887 | 0.064 |

C_A reads about 0.018 pF high, because the extraction counts the input pair's channel area again as poly over the well (signoff/pending, extraction_gate_area).

The records outside CI that this design changed were run again where named in
doc/records.rst. `make transitions` (1 MHz and ss_hot) and `make crossings` were last run on
the design before the OTA revision, the output clamp and the drawn buffer and DAC
(doc/crossings.rst), and were not run again.

## Drawn blocks

Three blocks are drawn, each by one klayout.db script under layout/ that places the kit's
PCells one at a time and types out every wire. layout/draw.py, which they share, places a
PCell, a via stack and a straight wire and keeps every drawn wire by net for a clash check.
Every port is labelled on metal in each block's top cell, and so is every net that a bench
probes. Each block is simulated as its capacitance-only extraction in every row of the channel.

The core (the OTA, MN, the compensation capacitor, the rppd array of Rin, Rref, Rout and
Rtest with its dummies, and the pedestal source and sink) measures 148.5 um by 167.4 um. The
seven rows of the resistor array are Rout, a dummy row, Rtest, Rin and Rref interleaved
A B B A, Rtest, a dummy row and Rout, so Rout/Rin sees no first-order gradient, and the five
middle rows sit over one n-well tied to INP. The input pair is a common-centroid quad with
dummy fingers at both ends, the folding sinks and their reference share one centroid in a
4 by 3 grid, and the OTA sits in a ring of substrate ties. A, REFIN, G and the OTA's tail
carry text labels.

![kisrail_core](layout/kisrail_core.png)

| Input quad | Resistor array |
|---|---|
| ![input quad](layout/kisrail_core_quad.png) | ![resistor array](layout/kisrail_core_array.png) |

The buffer measures 241.6 um by 109.6 um. Its divider stands in one row of upright rppd units
ordered A A A B B A A A (six above FB, two below) with a dummy at each end, the input pair is
split in halves A B B A with a dummy finger at each end, Rz and the Miller capacitor sit beside
the first stage, and the output stage and the clamp lie toward OUT. FB is labelled.

![kisrail_buf](layout/kisrail_buf.png)

The trim DAC measures 259.7 um by 152.1 um. Its 31 unit cells and one dummy unit form a
common-centroid array of four rows (4 4 4 3 3 4 4 4, 4 3 2 0 1 2 3 4, 4 3 2 1 D 2 3 4,
4 4 4 3 3 4 4 4 by bit), so every bit is symmetric about the centre. The sixteen fingers of
the PMOS reference are unit tiles in a row below and a row above the array, a ring of dummy
tiles closes it, and the mid-scale sink alternates finger by finger with its reference.

![kisrail_dac](layout/kisrail_dac.png)

The kit's KLayout LVS deck reads device lines only, so layout/cdl.py writes a CDL copy of each
drawn block's schematic into build/. The deck also extracts every substrate and well tie as a
device, and the schematics have none, so each block's ties are listed by hand in
spice/<block>.ties. That list must follow any change of the ties in the layout script.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.3 V | analog supply, 3.0 to 3.6 V |
| VDDD | supply | 1.2 V | logic and level-shifter input supply, 1.08 to 1.32 V |
| VSS | ground | | common ground and substrate |
| INP | input | rail | shunt's supply side, Kelvin tap |
| INN | input | rail | shunt's load side, Kelvin tap |
| VREF | input | 0.3 V | output reference, also returns Rout and the buffer's ground leg |
| IBIAS | input | analog | 10 uA into the pin |
| OUT | output | 0.3 to 1.3 V | to the ADC input, 2 pF |
| CLK | input | VDDD | controller clock, 50 MHz at most, needed only to change modes |
| RST_N | input | VDDD | asynchronous reset to sense mode, active low |
| TM[1:0] | input | VDDD | 00 sense, 01 short, 10 inject, 11 taken as sense |
| TRIM[4:0] | input | VDDD | trim code straight to the DAC, 16 is no trim |

CLK must give at least 6 rising edges after the last change of TM before it stops. Two
edges bring TM through the synchroniser, the third drops every select and the fifth raises
the new one (and ends inj_en when inject is left). The sixth covers a TM change that lands
too close to an edge to be taken by it. While VDDD is absent,
and for about 1 us after it returns, the channel is held in sense mode at trim code 16 and
the controller is held in reset. While VDD rises, MID is held at VREF until the
OTA's PMOS reference line has been up for about 1.3 us and is then let go over about 1.3 us.
With VDDD up and VDD ramped in 1 us, OUT stays at or below its settled value during start-up.
When VDD and VDDD rise together, OUT rises above its settled value during start-up, at zero
current as well as at full scale. OUT is clamped near 1.35 V when the drop exceeds the range
(see Results for the peaks).

## Running it

Two commands serve a fresh machine with the tools below:

```
make          # simulates the whole channel at typical and prints its figures
make test     # builds everything, runs the unit tests and KLayout LVS, then signoff run on signoff/*.toml
```

`make` builds the controller netlist from rtl/kisrail_ctrl.sv with Yosys (read_slang) into
IHP SG13G2 standard cells, draws the core, the buffer and the trim DAC and runs the channel
bench. `make test` is what CI
calls through .ci/run.

| Target | What it does |
|---|---|
| `make layout` | draws every block of layout/kisrail_*.py into build/gds/, each with its own TMPDIR |
| `make picture` | draws every block again and rewrites the committed pictures in layout/, with close views of the core's input quad and resistor array |
| `make lvs-klayout` | the kit's own KLayout LVS deck on every drawn block, against a CDL copy of its schematic |
| `make nodeset` | rewrites benches/nodeset.spice, the solver's starting values, after a change that moves the operating point |
| `make crossings` | each block's shortest bench at the crossings, outside CI (doc/crossings.rst) |
| `make transitions` | every mode transition at 50 MHz and 1 MHz, at tt and ss_hot, outside CI |
| `make linearity` | the transfer from 0 to 50 mV in 0.5 mV steps on the transistors at every corner, outside CI (doc/records.rst) |
| `make ripple` | 1 ms of switching load with rail ripple on the fitted model at every corner, outside CI (doc/records.rst) |
| `make plots` | the datasheet's curves from runs at tt, into doc/plots/ |
| `make flow` | the controller through the stock OpenROAD flow at 50 MHz, slow and fast corners, into build/flow/ |

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Yosys,
KLayout, Magic, Netgen, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME, and the IHP SG13G2 PDK under $PDK_ROOT. Only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has met every row except those in
signoff/pending.

From PyPI the project takes numpy (the trim, model and logic benches and the crossings
script), pytest (the unit tests) and matplotlib (`make plots` only, not in CI). The stock
flow reads its defaults with PyYAML in its own Python ($PYTHON_EXE), which .ci/run installs
there if it is missing. Every package that was asked for was served.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, kisrail_ana (analog top), kisrail (IP top) and each drawn block's tie list for KLayout LVS |
| rtl/kisrail_ctrl.sv | the mode controller |
| model/kisrail.va | the channel's Verilog-A model |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| layout/ | one klayout.db script per drawn block, the small drawing module they share, the CDL writer, the KLayout LVS run, the own layout-rule script, the picture script and the committed pictures |
| scripts/ | controller synthesis, the netlist writer for the kit cells, the trim search, the crossings, the solver's starting values, the model fit, the logic bench, the flow script, the ripple record and the plots |
| benches/ | ngspice decks, one per bench, sharing the sources of benches/sources.spice and the channel of benches/dut.spice through env.spice (controller as cells) or env_held.spice (controller held in reset) |
| signoff/ | the sign-off configurations (channel, drawn core, other drawn blocks), the locked limits and the pending list |
| tests/ | unit tests of the measurement code, their cases, the planted faults, and the configurations of the crossings and the records |
| doc/ | the datasheet and its curves, the tester procedure, the design review table, the notes on design failures, the crossings, the records and the layout-rule notes |

## Bench times

Each run's time was read from its run folder in the .ci/run above (the time between its first
and last file), where every ngspice process runs on one thread, and added up over the runs
that the rows ask for. The flow runs OpenROAD on 2 threads. The whole .ci/run took 177.5
CPU-minutes (10533 s user and 117 s system, measured by /usr/bin/time around it and printed by
CI) and 38.2 minutes on 8 cores, of which 26.6 minutes were the channel's rows and 9.3 minutes
its four planted faults. That is over both the 120 CPU-minutes aimed at and the 150 allowed,
and the item stands in signoff/pending. A later clean-clone .ci/run of commit d051cad, whose
netlists and benches are those of 3c882ee (only text and a comment differ), took 208.6
CPU-minutes (12376 s user and 138 s system) and 45.1 minutes on 8 cores, so the whole run
varies by about 30 CPU-minutes between runs of the same design. On a machine of 2 cores it
needs about 90 to 105 minutes.

| Bench | One run at tt (s) | Runs | Time (min) |
|---|---|---|---|
| trim | 27 (one sample) | 60 | 27.8 |
| overload | 323 | 4 | 20.6 |
| testmode | 118 | 8 | 15.4 |
| transitions | 792 | 1 | 13.2 |
| startup | 172 | 4 | 11.4 |
| dc | 3 | 161 | 9.8 |
| channel | 63 | 9 | 9.0 |
| sequence | 121 | 4 | 8.2 |
| testedge | 249 | 2 | 7.8 |
| vddd | 107 | 4 | 7.3 |
| preset | 173 | 2 | 5.6 |
| tester | 283 | 1 | 4.7 |
| loop | 41 | 4 | 2.7 |
| settle | 21 | 8 | 2.7 |
| psrr | 19 | 8 | 2.7 |
| idd | 156 | 1 | 2.6 |
| buffer | 35 | 4 | 2.1 |
| model | 30 | 4 | 2.0 |
| cmrr | 10 | 8 | 1.3 |
| flow | 65 (2 threads) | 1 | 1.1 |
| ota | 16 | 4 | 1.0 |
| logic | 26 | 1 | 0.4 |
| cin | 4 | 4 | 0.3 |
| noise | 5 | 1 | 0.1 |

The cuts made, each with no row losing a corner, sample or rail end:

- Benches in which the controller sits in reset throughout (dc, trim, cmrr, psrr, settle,
  loop, cin, noise, ota, buffer, startup, overload and the model fit's channel runs) include
  benches/env_held.spice, which holds the controller's outputs through resistors instead of
  simulating its cells. A trim sample fell from about 35 s to 18 s at tt, a dc run from 5 s to
  2 s and a startup run from 285 s to 135 s (runs on an idle machine). Without mismatch the
  figures agree with the full channel within a few nV, and the mismatch draws differ, since
  fewer devices are placed.
- The model fit no longer reads the controller, so the planted logic fault's rebuilt netlist
  leaves its fits at about 20 s.
- The overload bench's windows were shortened by a third.

What was added on top: the overload bench (20.6 minutes at four corners), the extraction of
the buffer and the DAC, a configuration for them, and slower transients in the benches where
the controller acts (testmode 60 to 118 s a run, testedge 111 to 249 s, sequence 91 to 121 s).
The wire estimates between blocks account for about 15 % of testmode's run; the rest was not
traced. The transitions bench steps at most 5 ns now, since 10 ns stopped at the reset in
inject.

Most operating points start from benches/nodeset.spice (make nodeset), whose trim-latch values
follow the trim code.
