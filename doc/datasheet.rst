Kisrail current-sense front end
==============================

Kisrail senses the current in a 1.0 to 1.32 V core rail as the drop across a 10 mOhm shunt
and hands it to an on-chip ADC input of 2 pF as

    OUT = VREF + 20 x (V(INP) - V(INN)),  VREF = 0.3 V

so 0 to 50 mV (0 to 5 A) reads as 0.3 to 1.3 V. It runs from 3.0 to 3.6 V on sg13_hv devices of
IHP SG13G2 over a junction of -20 to 110 C. The input stage is current-mode and high-side, so
the rail's switching noise and the 3.3 V supply are rejected at the input node itself. A
5-bit current DAC trims the input offset in steps of 0.25 mV, and a production test mode
shorts the input or injects a known step of about 25 mV.

Block diagram
-------------

::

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
             │    3 uA pedestal into A and out of MID, trim DAC at MID
             │   MID ── buffer x4 about VREF ── OUT (2 pF ADC input)

A PMOS-input folded-cascode OTA holds node A at REFIN, so the shunt drop lies across Rin and
its current flows through MN into Rout. MID sits at VREF + 5 x the drop, and a two-stage
Miller buffer of gain 4 about VREF drives OUT. A pedestal of 3 uA keeps MN conducting at zero
current and at either trim edge. In sense mode REFIN follows INN. The mode controller moves
REFIN to INP (short) or to the foot of Rtest (inject), and no switch carries the sensed
current.

Pins
----

============  =========  ======  =====================================================
Pin           Direction  Domain  Function
============  =========  ======  =====================================================
VDD           supply     3.3 V   analog supply, 3.0 to 3.6 V
VDDD          supply     1.2 V   logic and level-shifter supply, 1.08 to 1.32 V
VSS           ground             common ground and substrate
INP           input      rail    shunt's supply side, Kelvin tap
INN           input      rail    shunt's load side, Kelvin tap
VREF          input      0.3 V   output reference, returns Rout and the buffer's divider
IBIAS         input      analog  10 uA into the pin
OUT           output     analog  to the ADC input, 2 pF, 0.3 to 1.3 V
CLK           input      VDDD    controller clock, 50 MHz at most, needed only to change modes
RST_N         input      VDDD    asynchronous reset to sense mode, active low
TM[1:0]       input      VDDD    00 sense, 01 short, 10 inject, 11 taken as sense
TRIM[4:0]     input      VDDD    trim code straight to the DAC, 16 is no trim
============  =========  ======  =====================================================

VREF must be driven with at most 100 Ohm. It takes back the current of Rout and of the
buffer's divider, up to about 45 uA at full scale, and the rise of VREF that this causes is
part of the gain figures below (about +0.3 % between 10 % and 90 %).

Electrical characteristics
--------------------------

Every figure comes from ngspice runs of the transistors, with the core, the buffer and the
trim DAC simulated as the capacitance-only extractions of their layouts and the other blocks
as schematics with junction areas and estimated wire loads. Min and max are over the four
corners of the table below, both rail ends where the bench takes them, and mismatch where a
sample count is given. Typ is the tt corner. Unless a row names another run, the figures are
those of ``signoff run signoff/kisrail.toml`` in ``.ci/run`` on a clean clone of commit
3c882ee (2026-12-26, 06:20 UTC).

========  =======  =========  ========  ======  ======  =======
Corner    Process  VDD (V)    Temp (C)  Rail    VDDD    Passives
========  =======  =========  ========  ======  ======  =======
tt        tt       3.3        27        1.2     1.2     typ
ss_cold   ss       3.0        -20       1.32    1.08    wcs
ss_hot    ss       3.0        110       1.0     1.08    wcs
ff_cold   ff       3.6        -20       1.32    1.32    bcs
========  =======  =========  ========  ======  ======  =======

.. list-table::
   :header-rows: 1
   :widths: 30 28 9 9 9 9 6

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Gain, 10 % to 90 % of full scale
     - 20 mismatch samples at each corner and rail end (160 runs)
     - 19.903
     - 20.044
     - 20.231
     - 19.6 to 20.4
     - V/V
   * - Channel error over a staircase
     - controller acting, every corner and rail end
     - 0.215
     - 0.228
     - 0.229
     - 2
     - %
   * - Nonlinearity, end-point line
     - 0 to 50 mV in 0.5 mV steps (``make linearity``, doc/records.rst)
     - 5.1
     - 5.1
     - 6.3
     -
     - uV
   * - Input offset before trim
     - 60 samples (20 at each of tt, ss_hot and ff_cold), magnitude
     - 86.4
     -
     - 950.0
     - reported
     - uV
   * - Input offset after trim
     - trimmed at 27 C and 3.3 V, then -20 to 110 C, 3.0 to 3.6 V, rail 1.0 to 1.32 V, 60 samples
     - 17.7
     -
     - 189.0
     - 500
     - uV
   * - Rail rejection at DC
     - input-referred, mid and full scale
     - 116.2
     - 119.2
     - 124.6
     - 70
     - dB
   * - Rail rejection at 1 MHz
     - input-referred to the differential gain at 1 MHz
     - 61.7
     - 73.9
     - 89.0
     - 40
     - dB
   * - Supply rejection at DC
     - input-referred, codes 0, 16 and 31
     - 85.5
     - 86.4
     - 86.8
     - 60
     - dB
   * - Supply rejection at 1 MHz
     - input-referred, codes 0, 16 and 31
     - 42.0
     - 44.7
     - 46.4
     - 30
     - dB
   * - Settling to 1 % of full scale
     - 10 % to 90 % step and back, 2 pF
     - 195
     - 225
     - 263
     - 1000
     - ns
   * - Phase margin, OTA loop
     - 0, 25 and 50 mV and both trim edges
     - 69.7
     - 72.1
     - 76.2
     - 55
     - deg
   * - Phase margin, buffer
     - into 2 pF
     - 61.4
     - 65.1
     - 68.2
     - 55
     - deg
   * - Start-up
     - VDD ramped in 1 us, VDDD up; VDD rising to OUT within 1 % of full scale of its final
       value
     - 2.82
     - 3.39
     - 4.65
     - 10
     - us
   * - Highest OUT during start-up
     - VDD ramped in 1 us, VDDD up; zero and full-scale current, -3.75 and +3.75 mV
     - 1.302
     - 1.303
     - 1.304
     - 1.4
     - V
   * - Highest OUT, drop stepped to 100 mV
     - 10 ns edges, from full scale (``overload``)
     - 1.410
     - 1.414
     - 1.418
     - 1.4 (not met)
     - V
   * - Highest OUT, drop at 250 mV
     - stepped with 10 ns edges, and held through the VDD ramp
     - 1.458
     - 1.470
     - 1.470
     - 1.4 (not met)
     - V
   * - Recovery from overload
     - OUT within 0.5 mV input-referred of its settled value
     - 0.370
     - 0.466
     - 0.586
     - 1
     - us
   * - Clamp current at OUT = 1.33 V
     - read at the buffer's clamp return
     - 0.0000004
     - 0.0002
     - 0.0067
     - 1
     - uA
   * - Inject step error
     - against 20 x V(INP) - V(T), every corner and rail end
     - 0.094
     - 0.178
     - 0.200
     - 1
     - %
   * - Short error, input-referred
     - against zero current, every corner and rail end
     - 0.015
     - 0.023
     - 0.030
     - 500
     - uV
   * - Node A capacitance at 1 MHz
     - extracted core, MN's gate held for AC
     - 0.508
     - 0.518
     - 0.529
     - 0.8
     - pF
   * - Supply current, VDD plus VDDD
     - tt only, from a transient
     -
     - 236.9
     -
     - 350
     - uA
   * - Input noise, 1 kHz to 1 MHz
     - tt only, estimated from .noise (stretch goal)
     -
     - 17.15
     -
     - 20
     - uVrms
   * - Rail current, VDD and VDDD off
     - I(INP) + I(INN), rail live, full-scale load
     - 0.104
     - 0.111
     - 0.122
     - 1000
     - nA
   * - Recovery after a mode change
     - OUT within 0.5 mV input-referred, 50 MHz clock, 10 mV rail sine (tt only)
     -
     - 0.212
     -
     - 2
     - us

The highest OUT under overload misses its 1.4 V ceiling after three recorded attempts on the
clamp (doc/failures.rst). The clamp holds OUT near 1.35 V in a steady overload and stays off
up to 1.335 V over 8 mismatch samples at tt, but it is set at 4.5 x VREF, and the return
current lifts VREF through its 100 Ohm source, most of all during the VDD ramp.

Typical curves
--------------

The curves are drawn by ``scripts/plots.py`` (``make plots``) from runs at tt on the
transistors with the core extracted. Each plot names its bench at its foot. They were drawn on
the design before the OTA revision, the output clamp and the drawn buffer and DAC, and were not
drawn again; the table above holds the present figures.

.. figure:: plots/transfer.png

   Transfer from 0 to 50 mV, and its error against 0.3 V + 20 x the drop, input-referred
   (``benches/linearity.sp``). The error rises with the drop because VREF rises with the
   returned current.

.. figure:: plots/rejection.png

   Rail and 3.3 V supply rejection, input-referred to the differential gain at each
   frequency, at 25 mV and code 16 (``benches/rejection.sp``). The dotted lines are the
   limits at 1 MHz.

.. figure:: plots/step.png

   Response to a 10 % to 90 % step of the load and back, into 2 pF (``benches/step.sp``).

.. figure:: plots/offset.png

   Input offset of 20 mismatch samples at tt before trim (code 16) and after trim, both at
   27 C and 3.3 V (the trim bench). Over supply, rail and temperature these samples stay
   within 151.8 uV after trim.

.. figure:: ../layout/kisrail_core.png

   The drawn core, 148.5 um by 167.4 um: the resistor array at the left and the OTA in its
   ring of substrate ties.

.. figure:: ../layout/kisrail_core_quad.png

   The core's input pair, a common-centroid quad with dummy fingers at both ends.

.. figure:: ../layout/kisrail_core_array.png

   The core's resistor array: Rout, a dummy row, Rtest, Rin and Rref interleaved A B B A,
   Rtest, a dummy row and Rout.

.. figure:: ../layout/kisrail_buf.png

   The drawn buffer, 241.6 um by 109.6 um: the divider row and the clamp's string at the left,
   the transistors in rows at the right.

.. figure:: ../layout/kisrail_dac.png

   The drawn trim DAC, 259.7 um by 152.1 um: the common-centroid unit array with its
   reference rows and dummy ring above, the mid-scale sink and its reference below.

Trim
----

The offset is trimmed once, at 27 C and 3.3 V, in short mode. The DAC adds (code - 16) x
0.25 mV at the input, so the code that cancels an offset Vos read at code 16 is

    code = 16 - round(Vos / 0.25 mV), held to 0 ... 31

The range is -4.0 to +3.75 mV at typical and shrinks by about 10 % with bcs resistors. The
trim bench takes the code from the reading at 16, measures it and its two neighbours and keeps
the one with the smallest offset. The code is applied on TRIM[4:0] and held there by the
system, since the part has no memory of its own. The tester procedure (doc/tester_procedure.rst)
gives the production steps.

Test modes
----------

===========  =============  ==========================================================
TM[1:0]      Mode           OUT
===========  =============  ==========================================================
00, 11       sense          0.3 V + 20 x the shunt drop
01           short          0.3 V + 20 x the input offset, whatever the load current
10           inject         0.3 V + 20 x (V(INP) - V(T) + offset), about 0.8 V
===========  =============  ==========================================================

TM is sampled on the rising edge of CLK by two synchroniser flip-flops. With TM set up before
a rising edge, that edge and the next bring it through, the third drops every select, and the
fifth raises the new one, so every select is low for 2 cycles (40 ns at 50 MHz) and the
switches add a few ns of non-overlap at VDD. A tester should give at least 6 rising edges
after the last change of TM, the sixth covering a change too close to an edge. The clock may
then stop, since the outputs are registers. The test current is switched on at the start of
the break when inject is entered and off after the break when it is left, so it is settled
when SW_inject closes. The injected voltage is 2.5 uA into Rtest (10 kOhm), 23.4 to 28.4 mV
over the corners (the model bench's fit), and the inject row compares the
step with 20 times the simulated V(INP) - V(T), not with 25 mV.

After a mode change OUT is back within 0.5 mV input-referred in 0.212 us at tt with a 50 MHz
clock (transitions bench). On the design before the OTA revision, the clamp and the drawn
buffer and DAC, ``make transitions`` gave 0.189 to 0.296 us at tt and ss_hot, 50 MHz and
1 MHz; it was not run again.

Output clamp
------------

The buffer clamps OUT for the ADC input behind it when the drop leaves the range, in every
mode and at start-up. A reference amplifier holds a node at 4.5 x VREF (1.35 V), a fast pair
compares OUT with it, and a clamp device at OUT sinks the output stage's source current
above it. The clamp stays off in range: at OUT = 1.33 V it draws at most 0.007 uA (110 C),
and over 8 mismatch samples at tt it reaches 1 uA only between 1.338 and 1.351 V (a run
outside CI). OUT is back within 0.5 mV input-referred of its settled value within 0.59 us
after an overload ends.

The ceiling of 1.4 V is not met. A step of the drop to 100 mV or 250 mV with 10 ns edges
overshoots to 1.41 to 1.42 V, and with 250 mV held through the VDD ramp OUT reaches 1.46 to
1.47 V. The threshold follows VREF, which the returned current lifts by 3.8 mV at full scale,
7.7 mV in overload and up to 12.7 mV during the start-up hold, multiplied by 4.5. The ADC
input behind OUT must therefore tolerate 1.5 V.

Power-up and VDDD loss
----------------------

- While VDD rises, MID is held at VREF until the OTA's reference line has been up for about
  1.3 us, and is then released over about 1.3 us, which covers the trim DAC's cascode biases
  while they settle. With VDDD up and VDD ramped in 1 us, OUT stays at or below its settled
  value (at most 1.304 V at full scale), and the channel is ready within 4.65 us. When VDD and
  VDDD rise together, OUT rises above its settled value during start-up, at zero current as
  well as at full scale, so no reading is valid before the channel is ready.
- While VDDD is absent, a detector at VDD forces sense mode, the test current off and trim
  code 16, and holds the controller in reset. The channel error stays within 0.112 % with
  VDDD absent and after it returns with RST_N high and CLK stopped. The system must apply the
  trim code again once VDDD is back.
- With the rail live and VDD and VDDD off, INP and INN together draw at most 122 pA, since no
  p-type junction touches INP, INN, A, T, REFSW or REFIN.
- RST_N low puts the controller in sense mode through the same break.

Models and views
----------------

The Verilog-A model ``model/kisrail.va`` (OpenVAF) gives OUT = VREF + G (V(INP) - V(REFIN) +
Vos) through one pole, with a rail term and a supply term, each a DC rejection rising at one
zero, and a VREF pin that takes back the returned current. The selects and inj_en are inputs,
so short reads zero, inject reads the test voltage and a break holds the last reference. The
``model`` bench fits it at each corner from block runs (the core's transconductance and Rout,
the buffer's gain and divider current, the OTA's open-loop gain and pole, the step of the
core, the buffer's closed-loop pole, the test current and Rtest, and the channel's offset,
supply current and supply rejection at zero current), and compares its gain with the
transistors' gain at the same corner. In the same ``signoff run`` the model's gain was within
0.063 % to 0.105 % of the transistors', against a limit of 1 %.

========================  ==========  ==========  ==========  ==========
Fitted at                 tt          ss_cold     ss_hot      ff_cold
========================  ==========  ==========  ==========  ==========
Gain error (%)            0.078       0.105       0.063       0.089
Core gain (V/V)           4.995       4.994       4.996       4.995
Rout (kOhm)               10.04       10.95       11.16       9.03
OTA open-loop gain (dB)   96.7        99.0        94.4        98.2
OTA pole (Hz)             971         759         967         993
Model pole (MHz)          4.02        4.05        2.79        5.20
Test voltage (mV)         25.8        28.1        28.4        23.4
Rail rejection, DC (dB)   119.3       123.8       120.8       116.8
Supply rejection, DC (dB) 100.4       108.7       99.6        96.2
========================  ==========  ==========  ==========  ==========

The supply rejection that the model takes from the channel at zero current is higher than
the worst of the psrr bench, which is at trim codes 0 and 31.

The controller (``rtl/kisrail_ctrl.sv``) is synthesised to kit cells for the transistor
benches, and taken through the kit's stock OpenROAD flow at 50 MHz by ``scripts/flow.py``
(``make flow``), at the slow and fast corners with a 5 % derate: worst setup slack 14.57 ns,
worst hold slack 0.110 ns and no routing violation (the same ``signoff run``). The routed
controller is not committed.
