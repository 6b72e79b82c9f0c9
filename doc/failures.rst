Design failures
===============

We keep a short note of every failure met while the channel was brought up, with its
cause and the fix. Runs from before the core was drawn are schematic runs, and later ones
simulate the core as its extracted layout. Each note names its corner where it is not tt.

OTA dead after VDD rose
-----------------------

- Seen in ``startup``: OUT stayed at 0 V and the OTA drew no current once VDD was up.
- Cause: the cascode-bias generators of the folded-cascode OTA were each gated by a
  cascode taken from the other generator's line, so with both lines at the rail neither
  could start. The state with zero current was stable.
- Fix: the generators now drain straight into their lines (vn2, vp2 and vpc). OUT
  reaches 0.3005 V at zero current about 6 us after the ramp.

Trim and inject nets shorted to the pins
----------------------------------------

- Seen in the operating point: 400 uA more supply current than the budget, and trim
  codes that did not move OUT.
- Cause: ngspice folds node names to lower case, so the level-shifter outputs trim0 to
  trim4 inside kisrail_ana were the same nets as the pins TRIM0 to TRIM4, and inj_en was
  the pin INJ_EN. Each shifter output fought the 200 Ohm pin driver.
- Fix: the internal nets are dac0 to dac4 (with dac0b to dac4b) and inj_on (with
  inj_onb). The supply current came down to 178 uA at tt by operating point.

Charge held on REFIN by the dummy switches
------------------------------------------

- Seen in a transient of the switch block: a switch opening left about +17 mV on REFIN
  with half-size dummies, and -20 mV with none.
- Cause: the rail side of each switch is a low impedance, so most of the channel charge
  leaves through it, and a dummy of half the switch width puts back more than stays on
  REFIN.
- Fix: the dummies are a quarter of the switch width, which left under 1 mV at tt.

Measures of a voltage difference
--------------------------------

- Seen in ``channel`` and ``testmode``: every figure was void although the waveforms
  were right.
- Cause: ngspice's ``meas`` does not take ``v(a, b)``, so the measure of the shunt drop
  failed and every figure built on it was dropped.
- Fix: the benches form the difference with ``let`` first and measure that vector.

Operating point lost away from trim code 16
-------------------------------------------

- Seen in ``loop`` and ``psrr``: at trim codes 0 and 31 the operating point failed by gmin
  and by source stepping, and the transient fallback stopped with a timestep too small.
  Most codes failed, 16 to 18 converged.
- Cause: the release delay of kisrail_pok rested at VDD behind 1.1 MOhm. While the solver
  stepped gmin down, gmin held that node low, so FORCE stayed asserted and every level
  shifter sat in its forced state (sense mode, code 16). When gmin was small enough FORCE
  let go and the trim latches had to flip all at once, which Newton could not follow.
- Fix: the delay node now rests at VSS while VDDD is valid and is filled to VDD when
  VDDD drops, with FORCE equal to the node. The operating point converges at codes 0,
  15 and 31 by dynamic gmin stepping.

Input resistors outside the poly model's range
----------------------------------------------

- Seen in ``testmode`` at a 1.32 V rail and in ``startup``: ngspice stopped with a timestep
  too small at switch edges, naming INP or the rail, and a few mismatch samples of ``trim``
  lost their operating point. The ``testmode`` run and the failed sample's operating point
  both passed with Rin, Rref and Rtest made ideal in a copy of the netlist.
- Cause: the rppd units of Rin, Rref and Rtest had their body at VSS while their terminals sat
  at the rail. The model warned on exactly those units that V(i,c) exceeded its vmax, and
  Newton lost the input nodes there.
- Fix: those rows sit over an n-well tied to INP, so the bodies follow the rail. The
  ``testmode`` run at 1.32 V passes, and the operating point of the failed ``trim`` sample
  converges.

Floating node and latch in the detector
---------------------------------------

- Seen while VDD ramped in ``startup``: the node between the hysteresis switch and its load
  went to -6 V, and the run later stopped with a timestep too small. Later, in ``dc`` at
  ff_cold, the operating point of some mismatch samples failed by every method ngspice has.
  It converged with the detector made ideal, and with its hysteresis leg removed.
- Cause: the switch of the hysteresis leg sat below the long load device, so with both off
  the node had no path. Moved to the VDD side, the leg still formed a latch with the detector
  that the solver could not settle while it stepped gmin.
- Fix: the detector has no hysteresis. The release delay after it already keeps FORCE
  asserted until VDDD has been valid for about 1 us, so a VDDD that hovers at the trip point
  cannot release the channel.

Transients stopped at fast edges
--------------------------------

- Seen in ``startup``, ``testmode``, ``sequence`` and ``vddd``: ngspice stopped with a
  timestep too small at clock edges, at switch edges and where FORCE let go.
- Cause: not fully found. With the default truncation tolerance the step before those edges
  was long, Newton failed there, and no smaller step recovered. The resistor and detector
  fixes above removed some of the cases.
- Fix: those benches run with ``trtol=1`` (7 by default). ``startup`` passed at tt with it,
  where the variants with other tolerances, a smaller maximum step or the trapezoidal method
  did not.

Supply rejection at ss_cold
---------------------------

- Seen in ``psrr`` at ss_cold: 65.9 dB at DC, flat to 100 kHz, against 86 dB and more at
  the other corners. The pedestal sink's current moved 0.146 uA per volt of VDD while its
  source moved 0.032 uA/V.
- Cause: the PMOS reference of the bias block is a stack of two diodes, and the cascode
  diode sat in the VDD well, so its body effect added about 0.3 V. At ss and -20 C the stack
  took 2.3 V of the 3.0 V supply, which left the NMOS cascode feeding the stack 18 mV and
  put it in triode. Every PMOS output of the bias block then followed VDD by 5%/V.
- Fix: the PMOS cascodes of the bias block (the diode and its four copies) sit in wells
  tied to their own sources. The NMOS cascode is saturated again and psrr_dc is 85 dB or
  more at every corner and rail end (schematic runs of ``psrr``, codes 0, 16 and 31).

Operating point lost in mismatch samples
----------------------------------------

- Seen in ``dc`` and ``trim``: 7 of 160 gain runs and 4 of 60 trim samples lost their
  operating point at ff_cold and ss_hot, by every method ngspice has. Copies of a failing
  ff_cold sample converged with the VDDD detector's FORCE tied low, with the controller
  removed, with the reference selector removed, with the selector's legs no longer
  blocking each other, or with its priority logic removed.
- Cause: two structures that only luck settled. The three gate drivers of the reference
  selector blocked each other through delayed copies of their gates, which is a latch
  whenever two enables are partly active, as they are along gmin and source stepping. The
  level shifters took FORCE inside their latches, so FORCE moving along those steps
  flipped the latches part way.
- Fix: the selector's non-overlap is feed-forward. Each gate opens about 4 ns after its
  enable and closes at once, and the priority logic keeps the enables one-hot. The level
  shifters' latches always follow IN, and FORCE acts on their output gates. With these
  changes the failing samples converged in some runs and not in others, so the benches also
  take starting values from benches/nodeset.spice, written by scripts/nodeset.py from the
  operating point of the dc bench at tt. With them every ff_cold sample that had failed
  converged by Newton alone in about 5 s.

OUT overshoot at start-up
-------------------------

- Seen in ``startup`` once it printed the highest OUT: 1.95 to 2.74 V over the four corners,
  at zero and at full-scale current, about 0.1 to 0.3 us after the end of the VDD ramp. The
  crossings showed 2.0 to 2.46 V.
- Cause: the OTA's PMOS reference line IREFP_OTA sat at about 0.02 V through the ramp. Its
  cascode is gated by vp2, which stays near VDD until the bias block's PMOS side delivers
  IREFN_OTA at about 2.5 V of VDD, while the NMOS sink on IREFP_OTA is on much earlier. When
  the bias arrived, G ran to about 1.7 V, MN carried about 45 uA, MID reached 0.77 V and the
  buffer took OUT above 2 V. The trim DAC, blamed before, moves MID by at most 39 mV.
- Fix, in the bias block so that the drawn core is unchanged: a hold that watches IREFP_OTA
  and ties MID to VREF until the line has been up for about 1.3 us, then lets it go through
  a gate RC of about 1.3 us. The hold depends on VDD alone. Attempts, all at the startup
  bench's 1 us ramp:

  1. OUT clamped to VSS: OUT stayed low during the hold, but the buffer left saturation
     with an overshoot to 1.64 V at full scale (tt).
  2. MID tied to VREF with an abrupt release: 1.34 to 1.44 V, over the bound at ss_cold
     (1.441 V) from the step at the release.
  3. The same clamp with a symmetric RC on its gate: the clamp was still weak when the bias
     arrived, 2.08 V at ss_cold.
  4. A gate filled at once and emptied through the RC: 1.30 V at ss_cold full scale, equal
     to the settled value, and 1.02 V at zero current from the buffer's own start.

  The root cause was later repaired inside the OTA (next note). The hold stays, for the
  trim DAC's bias settling.

OTA reference collapse repaired
-------------------------------

- Seen in ``startup`` with the hold taken out of a copy: OUT reached 2.33 V at tt with the
  old OTA (schematic).
- Cause: the cascode of the OTA's PMOS reference and tail was gated by vp2 from the NMOS
  side, which arrived only near 2.5 V of VDD, so the line sat at 0.03 V through the ramp.
- Fix: the line gates its own cascode, and the mirror gate sits one rhigh drop (about
  70 kOhm) above it, so the reference needs only its own sink and follows VDD up. Without
  the hold OUT still peaked at 1.365 V (tt) and 1.446 V (ss_cold), now from the DAC's
  cascode biases (VBPC and VCN), which settle for about 5 us after VDD while every OTA node
  has settled by 1.5 us. The hold therefore stays (1.304 to 1.310 V with it, buffer clamp
  device taken out of the copy).

Transient stops at quiet logic edges
------------------------------------

- Seen in ``transitions`` at 1 MHz (tt) and at the sf crossing: "timestep too small" 0.3 to
  0.4 ns into a 1 ns TM or clock edge that follows a quiet stretch, named at node rail.
- Cause: not found. An abstol of 1 nA, maxord=1, looser tolerances, no rail sine, staggered
  pins and 1 Ohm rail resistors in place of the milliohm ones each failed the same way.
- Fix: ``trtol=1`` with a maximum step of 2 ns in the 1 MHz chain, which passed at tt and
  ss_hot. The sf crossing still stops and is listed as open.

Model's held reference lagged the rail
--------------------------------------

- Seen in ``make ripple`` (model, tt): 23.7 uV of deviation at OUT, input-referred, against
  about 9 uV from the fitted rail term alone.
- Cause: the model's REFIN node had 0.4 pF behind its 1 mS switch, a 0.4 ns lag that the
  transistors do not have, because Rin C_A matches (Rref + Rsw) C_REFIN. At 1 MHz with 10 mV
  of ripple that lag alone gives 25 uV.
- Fix: 10 S switches into 0.1 nF, a lag of 10 ps. A first fix with 1 fF and 1 fS of leakage
  let the solver's shunt to ground (rshunt, 1 pS) pull REFIN to 0 V at an operating point
  with every select low, so OUT read about 24 V there. The leakage to INN is now 10 nS,
  10^4 times that shunt. The record gives 7.3 uV at tt.

Input noise over the stretch goal
---------------------------------

- Seen in ``noise`` (tt, transistors with the core extracted): 21.81 uVrms from 1 kHz to
  1 MHz, input-referred, against the stretch goal of 20 uVrms.
- Contributors, from the same deck with ngspice's per-device noise summary (one run at tt,
  outside CI): the drawn core's devices give 16.6 uVrms (the OTA's input pair, folding sinks
  and loads, about 3.5 uVrms each), the buffer's devices 9.1 uVrms (input pair, sinks and loads,
  3.6 to 3.8 uVrms each), the bias block 3.3, the DAC 2.4 and the switches 2.2 uVrms. The
  summary names no rppd resistor, and the 9.9 uVrms left over is taken to be Rin, Rref and
  Rout (the budget gives them 8.6 uVrms), whose values are set by the transfer.
- Attempts, each on the buffer alone, since the core is drawn (``noise`` and ``buffer`` at tt,
  transistors with the core extracted, in a copy of the tree, none adopted):

  1. The buffer's tail, input pair, folding sinks, loads and cascodes at twice their width,
     so twice the current: 20.86 uVrms, and the buffer's phase margin fell to 49.2 deg.
  2. The same with the feedback string halved to 100 kOhm and the Miller capacitor at 1.4
     times its area: 20.56 uVrms at 66.6 deg.
  3. Those devices at four times their width, the string halved and the Miller capacitor at
     twice its area: 20.06 uVrms at 56.3 deg, with the supply current up from 192 to 267 uA
     and twice the current returned into VREF.

- Cause: with the buffer's share gone entirely the total would be 19.8 uVrms, so the goal
  needs the OTA of the drawn core to be quieter (a wider input pair and quieter folding sinks,
  which add to node A's capacitance) or a redesigned buffer. The design was left unchanged
  then, and the row stayed printed as missed at 21.81 uVrms.
- Later fix: the buffer's pair went to 20 uA and 64 um by 1 um a side with quieter loads and
  a 10 kOhm unit divider (buffer share 10.3 to 5.2 uVrms, 9.5 uA more), and the OTA's tail
  to 40 uA with its folding sinks at a higher overdrive (OTA share 16.3 to 12.8 uVrms,
  15 uA more). A 1.5 times wider OTA pair gave 11.8 uVrms but raised cin from 0.51 to
  0.73 pF and was not taken. The total is 17.15 uVrms at tt (core and buffer extracted).

Output clamp too slow for a step
--------------------------------

- Seen in ``overload`` on the first clamp: OUT held 1.36 to 1.37 V in a steady overload,
  but overshot to 1.63 to 1.87 V when the drop stepped to 100 mV or 250 mV with 10 ns
  edges (tt and ss_hot, buffer schematic and extracted).
- Cause: the comparator watched a tap at 2/9 of OUT and needed tens of millivolts there
  to steer, so the clamp device took 20 to 30 ns to turn on while OUT slewed at 9 to
  13 V/us.
- Fix: see the attempts below. More comparator current alone helps only slowly.

Replica limiter in the pull-up path
-----------------------------------

- Seen in a trial of a replica-biased NMOS in series with the output stage's 45 uA source:
  no overshoot, but at OUT = 1.33 V it withheld 18 to 29 uA of the source current.
- Cause: the knee of one device is exponential and needs about 140 mV to go from 1 uA to
  45 uA, twice the 70 mV window between 1.33 V and 1.4 V.
- Fix: dropped in favour of a comparator.

Clamp loop ringing
------------------

- Seen in ``overload``: the first comparator clamp oscillated with a period near 40 ns.
- Cause: the clamp loop had two high-impedance poles (the comparator's output and OUT)
  and a plain Miller capacitor between them.
- Fix: an rppd zero in series with the Miller capacitor.

VREF moves under overload
-------------------------

- Seen in ``overload``: VREF rose by up to 8.5 mV while the channel was overloaded.
- Cause: Rout's current returns through the 100 Ohm VREF source, so a threshold made as a
  ratio of VREF rises by up to 2.8 % (about 38 mV at OUT).
- Fix: none in the circuit. The threshold is placed low in the window to leave room for it.

DAC gates left floating in the first drawing
--------------------------------------------

- Seen in signoff's LVS of the first DAC drawing: 354 nets against 82.
- Cause: no via from Metal1 to Metal2 on any gate contact.
- Fix: every gate contact gets a via stack up to Metal2.

DAC dummies in the unit cell
----------------------------

- Seen in the kit's KLayout LVS of the DAC (signoff's LVS by Magic and netgen passed,
  because netgen drops shorted dummies).
- Cause: the dummies were written before the first ``.ends`` of the file, which closes
  the unit cell, so every unit carried them.
- Fix: the dummies sit in the top cell only.

DAC drawing against minimum area and notch rules
------------------------------------------------

- Seen in DRC of the DAC: lone Metal1 to Metal4 via stacks under the Metal2 and Metal3
  minimum area, single-track trunks under the Metal4 minimum area, and a 0.16 um notch
  where a drawn Metal1 strip met the ptap PCell's wider metal (M1.b).
- Fix: pads on Metal2 and Metal3 at the stacks, trunks run 0.3 um past their last via,
  and strips take the PCell's own metal height.

DAC bench's second sweep at ff_cold
-----------------------------------

- Seen in ``block_dac`` at ff_cold: the second sweep started from the first sweep's
  solution at code 31, needed ngspice's transient fallback for its operating point, and
  its step error (0.109 nA) was not settled.
- Fix: each sweep starts from a fresh operating point at code 0 (0.079 nA, no fallback).

Trim decks with a conditional channel
-------------------------------------

- Seen in ``trim`` after the bench environments chose the channel with ``.if`` on a
  parameter: every sample stopped on an unknown standard cell, because the full IP was
  placed although the parameter chose the held channel. The same ``.if`` chose right in
  signoff's flattened decks, whose includes are inlined, but not in the trim search's
  decks, which ngspice reads through three levels of includes.
- Fix: each environment file places its own channel, and the script that writes the
  starting values swaps the held channel's line for the full one.

Output clamp attempts against the 1.4 V ceiling
-----------------------------------------------

The rows ``overload_peak_100mv`` and ``overload_peak_250mv`` are still missed. Three attempts
were made after the slow first clamp above, each run on the buffer's extraction in the
``overload`` bench at the four corners.

1. The tap at 2/9 of OUT with two resistor-loaded gain stages, the clamp sinking from the
   output stage's cascode node: the loop limit-cycled. The sink emptied the cascode node's
   large capacitance, cut the cascode off, and OUT fell when the clamp let go. The clamp
   sinks from OUT since.
2. OUT compared directly with VR = 4.5 x VREF by a fast 15 uA pair, VR held by a small
   two-stage amplifier, the pair driving the clamp gate through 160 kOhm on a replica diode:
   the step peaks fell to 1.39 to 1.41 V and the peak during the VDD ramp with 250 mV held
   was 1.44 to 1.46 V. Over 8 mismatch samples at tt the clamp level spread from 1.315 to
   1.356 V and one sample clamped at 1.3275 V, inside the signal range, from the reference
   amplifier's offset multiplied by 4.5 and from the rhigh string's scatter (about 0.8 % a
   unit at w = 0.5 um, 6.7 mV sigma at OUT). Not kept.
3. The reference pair at 160 um2 a side with a long mirror, the string in w = 2 um units
   (0.38 % a unit), the fast pair's mirror at 4u/1u and a 20 um square hold capacitor on VR:
   the level over 8 samples at tt lies between 1.338 and 1.351 V (sigma 4.3 mV), so the clamp
   stays off in range. The peaks are 1.4095 to 1.4176 V at 100 mV and 1.4579 to 1.4693 V with
   250 mV held through the ramp (the 250 mV step alone 1.4117 to 1.4183 V). Kept as the best,
   since a clamp that cuts into the range is worse than one that overshoots.

- Cause of the remaining miss: the threshold is a ratio of VREF, and the channel's return
  current lifts VREF through its 100 Ohm source by 3.8 mV at full scale, 7.7 mV with 250 mV
  held and up to 12.7 mV during the ramp (the bias block's start-up hold), which the ratio
  multiplies by 4.5. The clamp loop adds about 30 mV of overshoot on a 10 ns step.
- Tried and dropped in attempt 3: a low-pass filter on the reference amplifier's VREF input
  did not change the step peak, which comes about 40 ns after the step before VREF moves, and
  the pair's gate coupling to its well lifted the filtered node by 0.35 to 0.5 V during the
  VDD ramp (2.08 V peak extracted). Capacitors or RC networks from OUT or from the clamp gate
  raised the step peak (1.414 to 1.571 V, schematic). A larger fast mirror rang for 10 ns.
- Left open: a threshold that does not scale with VREF needs a second reference, which the
  buffer does not have; and a hold that does not dump MN's surge into VREF needs the trim
  DAC's bias to start faster.
