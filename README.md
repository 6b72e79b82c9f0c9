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

Every figure below comes from the schematic (transistors with junction areas and estimated
wire loads, the controller as kit standard cells), simulated at the typical corner with
`signoff sim signoff/kisrail.toml BENCH --corner tt --samples 0`. The corners, mismatch and
the drawn core are not run yet; signoff/pending lists what is still open.

RESULTS_TABLE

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
make test     # builds everything, runs the unit tests, then signoff run on signoff/*.toml
```

`make` builds the controller netlist from rtl/kisrail_ctrl.sv with Yosys (read_slang) into
IHP SG13G2 standard cells and runs the channel bench. `make test` is what CI calls through
.ci/run.

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Yosys and
the IHP SG13G2 PDK under $PDK_ROOT. Only a run that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has met every row except those in signoff/pending.

From PyPI the project takes numpy (the trim bench) and pytest (the unit tests). Every package
that was asked for was served.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, kisrail_ana (analog top) and kisrail (IP top) |
| rtl/kisrail_ctrl.sv | the mode controller |
| scripts/ | controller synthesis, the netlist writer for the kit cells, the trim search |
| benches/ | ngspice decks, one per bench, sharing the sources of benches/env.spice |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code and the planted faults |
| doc/ | the design review table and the notes on design failures |

## Bench times

BENCH_TIMES
