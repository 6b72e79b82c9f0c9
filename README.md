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

## Results

Every figure below comes from the schematic: transistors with junction areas and estimated
wire loads, and the controller as kit standard cells. They were read from one whole
`signoff run signoff/kisrail.toml` over the four corners (tt, ss_cold, ss_hot, ff_cold), both
rail ends where a row asks for them, and 20 mismatch samples for gain and offset. The run of
.ci/run on a clean clone gave the same table. The worst value is given with the corner where
it fell. Nothing is drawn or extracted yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| channel error, typical | 2 % | 0.144 % | tt | met |
| channel error, every corner and rail end | 2 % | 0.303 % | ss_cold, rail 1.0 V | met |
| gain with mismatch | 19.6 to 20.4 V/V | 19.869 to 20.126 V/V in 153 of 160 runs | ff_cold | open, 7 runs lose their operating point |
| offset after trim, with mismatch | 500 uV | 233.5 uV in 56 of 60 samples | ss_hot | open, 4 samples lose an operating point |
| offset before trim | reported | 1443.5 uV | ss_hot | reported from 56 samples |
| CMRR at DC | 70 dB | 117.3 dB | ff_cold, rail 1.0 V | met |
| CMRR at 1 MHz | 40 dB | 56.5 dB | ss_hot, rail 1.32 V | met |
| PSRR at DC | 60 dB | 65.9 dB | ss_cold, rail 1.32 V | met |
| PSRR at 1 MHz | 30 dB | 43.3 dB | ss_hot, rail 1.32 V | met |
| settling to 1%, 10% to 90% step | 1000 ns | 248 ns | ss_hot, rail 1.32 V | met |
| phase margin, OTA loop | 55 deg | 73.2 deg | ff_cold | met |
| phase margin, buffer | 55 deg | 66.5 deg | ff_cold | met |
| start-up | 10 us | 5.38 us | ss_cold | met |
| node A capacitance at 1 MHz | 0.8 pF | 0.488 pF | ff_cold | met |
| inject step error | 1 % | 0.111 % | ff_cold, rail 1.32 V | met |
| short error, input-referred | 500 uV | 0.03 uV | ff_cold, rail 1.32 V | met |
| supply current | 350 uA | 191.3 uA | tt | met |
| input noise, 1 kHz to 1 MHz (stretch) | 20 uVrms | 21.84 uVrms | tt | missed |
| OTA open-loop gain (own row) | 76 dB | 95.8 dB | ss_hot | met |
| MN VDS - Vdsat at full scale (own row) | 0.1 V | 0.201 V | ss_hot | met |
| phase margin at a trim edge (own row) | 55 deg | 79.0 deg | tt | met |
| start-up at a trim edge (own row) | 10 us | 4.47 us | tt | met |
| I(INP) + I(INN) with VDD off (own row) | 1 uA | 56 pA | tt | met |
| error with VDDD absent and after it returns (own rows) | 2 % | 0.086 % | tt | met |

The rows of the model, the controller's bench and its flow have no bench yet. The OTA tail
and pedestal sink headroom (ota bench) were printed at each corner by
`signoff sim signoff/kisrail.toml ota --corner CORNER --samples 0`: the tail keeps 0.17 V
and its cascode 0.23 V at ss_cold with a 1.32 V rail, and the pedestal sink keeps 0.13 V at
ss_hot with MID at 0.277 V (code 0, zero current).

## Drawn core

The core (the OTA, MN, the compensation capacitor, the rppd array of Rin, Rref, Rout and
Rtest with its dummies, and the pedestal source and sink) is drawn by scripts/layout_core.py
with the kit's PCells, each wire typed out. It measures 146.2 um by 178.0 um. The seven rows
of the resistor array are Rout, a dummy row, Rtest, Rin and Rref interleaved A B B A, Rtest,
a dummy row and Rout, so Rout/Rin sees no first-order gradient, and the five middle rows sit
over one n-well tied to INP. The input pair is a common-centroid quad with dummy fingers at
both ends, and the OTA sits in a ring of substrate ties. A, REFIN, G and the OTA's tail carry
text labels in the top cell, and every row of the channel runs on the capacitance-only
extraction of this layout.

![kisrail_core](scripts/layout_core.png)

The kit's KLayout LVS deck reads device lines only, so scripts/core_cdl.py writes a CDL copy
of the core's schematic into build/. The deck also extracts every substrate and well tie as a
device, and the schematic has none, so the ties are listed by hand in spice/kisrail_core.ties.
That list must follow any change of the ties in the layout script.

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
the controller is held in reset.

## Running it

Two commands serve a fresh machine with the tools below:

```
make          # simulates the whole channel at typical and prints its figures
make test     # builds everything, runs the unit tests and KLayout LVS, then signoff run on signoff/*.toml
```

`make` builds the controller netlist from rtl/kisrail_ctrl.sv with Yosys (read_slang) into
IHP SG13G2 standard cells, draws the core and runs the channel bench. `make test` is what CI
calls through .ci/run.

| Target | What it does |
|---|---|
| `make layout` | draws the core with scripts/layout_core.py into build/gds/kisrail_core.gds |
| `make lvs-klayout` | the kit's own KLayout LVS deck on the drawn core, against a CDL copy of its schematic |
| `make nodeset` | rewrites benches/nodeset.spice, the solver's starting values, after a change that moves the operating point |
| `make crossings` | each block's shortest bench at the crossings, outside CI (doc/crossings.rst) |
| `make transitions` | every mode transition at 50 MHz and 1 MHz, at tt and ss_hot, outside CI |

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Yosys,
KLayout, Magic, Netgen and the IHP SG13G2 PDK under $PDK_ROOT. Only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has met every row except those in
signoff/pending.

From PyPI the project takes numpy (the trim bench and the crossings script) and pytest (the
unit tests). Every package that was asked for was served.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, kisrail_ana (analog top), kisrail (IP top) and the core's tie list for KLayout LVS |
| rtl/kisrail_ctrl.sv | the mode controller |
| scripts/ | controller synthesis, the netlist writer for the kit cells, the trim search, the core's layout, its CDL writer, KLayout LVS, the own layout-rule script, the crossings and the solver's starting values |
| benches/ | ngspice decks, one per bench, sharing the sources of benches/env.spice |
| signoff/ | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| tests/ | unit tests of the measurement code, their cases and the planted faults |
| doc/ | the design review table, the notes on design failures, the crossings and the layout-rule notes |

## Bench times

Each bench was timed from its run folder at the typical corner in the same whole run, and
multiplied by the number of runs that the rows ask for. The whole run took 30 minutes on 8
cores (1785 s for the rows and 11 s for the planted fault).

| Bench | One run at tt (s) | Runs | CPU (min) |
|---|---|---|---|
| dc | 11 | 161 | 29.6 |
| trim | 69 | 60 | 69.3 |
| testmode | 176 | 8 | 23.5 |
| startup | 203 | 4 | 13.5 |
| channel | 54 | 9 | 8.0 |
| loop | 101 | 4 | 6.8 |
| psrr | 47 | 8 | 6.2 |
| cmrr | 33 | 8 | 4.3 |
| idd | 213 | 1 | 3.6 |
| settle | 23 | 8 | 3.1 |
| buffer | 44 | 4 | 3.0 |
| vddd | 176 | 1 | 2.9 |
| sequence | 103 | 1 | 1.7 |
| ota | 18 | 4 | 1.2 |
| cin | 8 | 4 | 0.5 |
| noise | 9 | 1 | 0.1 |
