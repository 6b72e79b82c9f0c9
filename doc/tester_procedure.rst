Production test
===============

Kisrail has two test modes that let a tester check the channel without a known current in a
shunt. The mode controller moves the OTA's reference input REFIN between three points. In
sense mode it follows INN, so the channel reads the drop from INP to INN. In short mode it
follows INP, so the OTA sees no input whatever the differential, and OUT shows the channel's
offset. In inject mode it follows T, the foot of the on-chip test resistor Rtest, which then
carries 2.5 uA taken from IBIAS, so the channel reads about 25 mV and OUT steps by about
0.5 V.

The trim code is worked out from the short-mode reading and driven on TRIM4 to TRIM0. The part
does not store it, so the tester logs the code with the part and the system must drive the
same code on the TRIM pins.

Tester setup
------------

The tester drives INP and INN from two sources, with INP at the nominal 1.2 V rail. On a
board the same differential comes from a load current in the 10 mOhm shunt (2.5 A gives
25 mV).

==========  =========================================================================
Pin         Setting
==========  =========================================================================
VDD         3.3 V
VDDD        1.2 V
VSS         0 V
INP         1.2 V
INN         25 mV below INP, and 50 mV below INP in step 6
VREF        0.3 V from a source of 100 Ohm or less
IBIAS       10 uA into the pin
OUT         to the tester's voltmeter, with at most 2 pF of load
CLK         low between bursts, 50 MHz at most
RST_N       low at power-up
TM1, TM0    00 at power-up
TRIM4..0    10000 (code 16) until the code is known
==========  =========================================================================

We assume that the tester reads OUT to within 1 mV and sets INP - INN to within 25 uV. Each
reading of OUT is averaged over at least 1 ms to suppress the channel's own noise. The test
runs at 27 C.

Mode changes
------------

The controller samples TM on the rising edge of CLK through two flip-flops and then keeps every
select low for two cycles before the new one rises. The tester changes TM only while CLK is
low, at least one clock period before the first edge, and then gives a burst of exactly six
rising edges. TM1 and TM0 may change together.

====  ==========================================================================
Edge  Effect
====  ==========================================================================
1     TM is taken into the first synchroniser flip-flop
2     TM reaches the second flip-flop, and the controller sees the request
3     every select falls and the break starts (inj_en rises on entry to inject)
4     break
5     the new select rises (inj_en falls here on leaving inject)
6     spare
====  ==========================================================================

The clock can stop after the burst, since the selects are registers. RST_N low returns the
part to sense mode at once without the clock. After a burst the tester waits at least 10 us
before it reads OUT.

Test flow
---------

#. **Power-up and reset.** With RST_N low, TM at 00, CLK low, TRIM at 16 and INP - INN at
   25 mV, VDD and VDDD are raised. After 20 us RST_N is taken high. The part is in sense mode.
#. **Offset.** TM is set to 01 and a burst of six edges puts the part in short mode. After the
   wait, OUT is read as V\ :sub:`short,0`.
#. **Trim.** The first code is computed as below and driven on TRIM4 to TRIM0. TM is set to 00
   and RST_N is pulsed low for at least 1 us, which returns the part to sense mode with the new
   code.
#. **Sense gain.** After 10 us, OUT is read in sense mode at 25 mV as V\ :sub:`sense`.
#. **Trimmed offset.** TM is set to 01 and a burst of six edges enters short mode. After the
   wait, OUT is read as V\ :sub:`short`. If the refined code below differs from the first code,
   it is driven on the TRIM pins and steps 3 to 5 are repeated once with it.
#. **Input independence.** INP - INN is set to 50 mV. After 10 us, OUT is read again as
   V\ :sub:`short,50`.
#. **Inject.** TM is set to 10 and a burst of six edges enters inject mode. After the wait, OUT
   is read as V\ :sub:`inject`.
#. **Release.** TM is set to 00 and a burst of six edges returns the part to sense mode.

Arithmetic
----------

Every reading is referred to the input by the channel's nominal gain of 20 V/V and to the
0.3 V of the VREF source.

- The offset before trim is V\ :sub:`os` = (V\ :sub:`short,0` - 0.3 V) / 20.
- The trim DAC adds (code - 16) x 0.25 mV at the input, so the first code is
  c\ :sub:`1` = 16 - round(V\ :sub:`os` / 250 uV), held to 0 to 31.
- The DAC step follows the sheet resistance of Rin (231 to 280 uV at 27 C in the bench, from
  best-case to worst-case resistors), so where the offset spans several steps the first code
  can miss by one. The two short readings give the part's own step,
  s = (V\ :sub:`short` - V\ :sub:`short,0`) / (20 (c\ :sub:`1` - 16)), and the refined code is
  c\ :sub:`2` = c\ :sub:`1` - round((V\ :sub:`short` - 0.3 V) / (20 s)), held to 0 to 31. At
  code 16 the step is unknown and the code stays. The code is refined once only.
- Offsets from about -15.5 to +16.5 steps (-3.9 mV to +4.1 mV with the nominal step) are
  trimmed to within half a step. A part outside that range is trimmed at code 0 or 31 and
  fails the trimmed offset.
- The trimmed offset is \|V\ :sub:`short` - 0.3 V\| / 20.
- The sense gain error is \|(V\ :sub:`sense` - V\ :sub:`short`) / (20 x 25 mV) - 1\|. The
  short-mode reading at the same input and code is the zero of the reading in sense, so the
  offset drops out.
- The input independence is \|V\ :sub:`short,50` - V\ :sub:`short`\| / 20.
- The inject step is S = V\ :sub:`inject` - V\ :sub:`short,50`.

A part that reads V\ :sub:`short,0` = 0.32454 V has V\ :sub:`os` = +1227 uV and gets
code 16 - round(4.91) = 11.

Limits
------

The specification bounds the offset after trim at 500 uV over supply, rail and temperature,
the shorted-input reading at 500 uV from the zero-current reading, the gain at 2%, and the
inject step at 1% from 20 times the test-resistor voltage. The tester sees one point of
supply and temperature, so the trimmed offset also leaves room for the drift that the offset
budget allows (supply 30 uV, rail 16 uV, temperature 150 uV and the trim current against
Rin's temperature coefficient 56 uV, from Kisrail architecture, Budgets). Each limit
is then tightened by the tester's accuracy, 1 mV on one reading of OUT (50 uV at the input)
and 2 mV on a difference of two (100 uV at the input, or 0.4% of the inject step), plus 0.1%
for the set input in the gain.

======================  ==============  ======  ========  ===============
Reading                 Specification   Drift   Tester    Test limit
======================  ==============  ======  ========  ===============
Sense gain error        2 %             none    0.5 %     1.5 %
Trimmed offset          500 uV          252 uV  50 uV     198 uV
Input independence      500 uV          none    100 uV    400 uV
Inject step error       1 %             none    0.4 %     0.6 %
Inject step S           none            none    2 mV      0.45 to 0.59 V
======================  ==============  ======  ========  ===============

T has no pin, so the tester cannot read the test-resistor voltage. The inject step error is
therefore held to its limit in simulation only, by the bench below, and the tester holds S to
a window. The window spans the step over process at 27 C in the bench (0.4686 V with
best-case and 0.5645 V with worst-case resistors), widened at each end by an allowance of 3%
for the gain's 2% and the mismatch of the test current, and by the tester's 2 mV, and then
rounded outward.

What each step catches
----------------------

==================  ======================================================================
Step                Catches
==================  ======================================================================
Offset              the offset before trim, a short switch that does not close, a
                    controller that does not reach short mode
Sense gain          a wrong Rout, Rin or buffer gain, a controller that does not return to
                    sense mode on reset, a sense switch that does not close
Trimmed offset      a trim DAC bit that the code uses and that is stuck or wrongly weighted,
                    a part outside the trim range
Input independence  a sense switch that leaks or stays on in short mode, leakage from INN
                    into REFIN
Inject              no test current (inj_en stuck or the sink open), an inject switch that
                    does not close, a test current or Rtest far from nominal, and in
                    simulation also a wrong Rout, Rin or buffer gain through the inject step
                    error
==================  ======================================================================

Of these, only the wrong Rout has been simulated, as the planted fault below.

Simulated run
-------------

The testbench ``tester`` runs this flow once on the transistors, with the controller as kit
standard cells clocked through each mode change by the CLK pin, the core as the
capacitance-only extraction of its drawn layout and the other blocks as schematics. It differs
from the flow above in these points:

- It starts from the operating point with the supplies up and RST_N low. The ``startup`` bench
  covers the supply ramp.
- The differential comes from 2.5 A and 5 A in the bench's shunt.
- A bench current across Rref stands in for a part with +1.2 mV of input offset, so the code
  lands away from 16.
- Each code is applied by running the flow again from reset at that code, which is what steps
  3 to 5 do on the tester.
- Each reading is the mean over 100 ns (40 ns in sense) and starts about 1 us after the select
  rose or the input moved, not 10 us. A longer exploratory run of the same flow at tt held OUT
  within 5 uV of its final value 0.8 us after each select.
- TM0 moves 10 ns after TM1, because ngspice stopped with a timestep too small where two pins
  switched together.
- It also reads the test-resistor voltage V(INP) - V(T) and prints the inject step error.
- It ends with the inject reading, so the release burst of step 8 is not simulated.

The figures below come from ``signoff sim`` of that bench with ``--samples 0`` at tt (27 C,
3.3 V, typical passives), and for the window at ss and ff at 27 C and 3.3 V with worst-case
and best-case passives, two corners that the project adds for this run only. The fault column
is the run at tt with the planted layout fault in which the first Rout row of the drawn core
leaves two units off the string, so Rout is drawn as 8 units
(``tests/faults/rout_strap_skips_units.patch``, applied to a copy of the project, followed by
``make layout``).

========================  =========  =========  =========  =========
Figure                    tt         ss, 27 C   ff, 27 C   tt, fault
========================  =========  =========  =========  =========
Offset before trim (uV)   1227.2     1363.2     1090.4     980.68
First code                11         11         12         12
DAC step (uV)             255.36     279.55     231.12     204.50
Code                      11         11         11         11
Sense gain error (%)      0.104      0.062      0.152      19.84
Trimmed offset (uV)       49.63      34.60      65.19      41.83
Input independence (uV)   0.005      0          0.01       0.005
Inject step S (V)         0.51663    0.56447    0.46861    0.41370
Test-resistor voltage     25.805 mV  28.205 mV  23.395 mV  25.805 mV
Inject step error (%)     0.105      0.065      0.150      19.84
========================  =========  =========  =========  =========

Every reading saw the mode that it expected. With the nominal step alone, the part at ff and
27 C would have kept code 12 and read 165.9 uV after trim, close to its 198 uV limit, which is
why the code is refined. The fault misses the sense gain error and the inject step error by
more than 19%, and its step falls under the window.

One run at tt took 183 CPU-seconds. A run whose code is refined runs the second pass twice,
and took 298 CPU-seconds at ff and 27 C and 386 with the fault.
