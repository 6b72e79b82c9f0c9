Design review
=============

The plan was reviewed before any circuit was drawn. Its findings are estimates made by
reading the plan against the specification and the kit's model files, without simulation.
Each finding below has the case that fails, what the design now does about it and the
bench or run that covers it. A second reading of the plan added R2.1 and R2.2. The landed
first channel was then run whole and its netlists and waveforms read, which gave RV1 to
RV5, and the plan's layout section was read once more, which gave DR14 to DR16. The model
and controller sections were read again before the model was written, which gave DR17 and
DR18. The sections on the output clamp, the OTA revision, the drawing of the other blocks,
the macro and the CI budget were read against the landed netlists and benches, with one
operating point run, which gave DR19 to DR23. The signed-off IP was run whole on a clean
clone, its netlists, layout, curves and pending list read and a few cases run outside CI on
the extracted core, which gave RV6 to RV14. Where the cover is not built yet, the row says so
and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss_cold and a 1.32 V rail, REFIN lags INN through the sense switch
       while node A's capacitance draws current through Rin. The two time
       constants differ enough to leave the 1 MHz rail rejection near 37 dB.
     - blocks cmrr_1mhz
     - Rref (two units of the array) in the REFIN path, nothing but NMOS on
       REFSW, and the two time constants matched within 0.3 ns.
     - ``cmrr`` at every corner and both rail ends, switches as transistors,
       referred to the differential gain at 1 MHz.
   * - DR2
     - Rail at 1.32 V with VDD at 0 V. Any p+ diffusion on INP, INN, A, T or
       REFIN in a VDD well is forward biased and back-powers VDD.
     - blocks the specification
     - No p-type diffusion on those nodes. Switches and the test-current
       steering are sg13_hv NMOS, and the pedestal reaches A through an NMOS.
     - ``sequence``: rail live and full-scale load with VDD off, then VDD
       ramping. Row ``sequence_off``: I(INP) + I(INN) at most 1 uA.
   * - DR3
     - A part trimmed to the edge of the range at zero current leaves MN with
       0.125 uA of a 2 uA pedestal, so the loop slows and start-up takes 9 us.
     - blocks startup near the edge
     - Pedestal of 3 uA, so MN keeps at least 1.1 uA.
     - ``loop`` and ``startup`` at -3.75 mV and +3.75 mV (rows ``pm_edge`` and
       ``startup_edge``), and ``testedge``: both test modes with a bench current
       into REFIN that puts -3.75 and +3.75 mV at the OTA's input, trimmed at the
       edge code (rows ``short_edge`` and ``inject_edge``).
   * - DR4
     - sf at -20 C, VDD 3.6 V and VDDD 1.08 V. The level shifter's input NMOS
       must beat PMOS pull-ups driven by the full VDD.
     - blocks test modes and trim
     - Level shifter sized for that crossing.
     - ``make crossings`` (recorded in ``doc/crossings.rst``): every short
       bench met its rows at the sf crossing. ``transitions`` there stops with
       a timestep too small, which is listed as open.
   * - DR5
     - VDD and rail up with VDDD at 0 V. The nine level shifters keep random
       states, so REFIN can float and OUT rise towards VDD.
     - costs margin, stresses the ADC input
     - kisrail_pok forces sense mode, the test current off and trim code 16
       while VDDD is absent.
     - ``vddd``: VDDD at 0 V for 50 us and returning. Rows ``vddd_absent`` and
       ``vddd_return``, and POR_N printed when VDDD is back at 75%.
   * - DR6
     - Mode changes leave REFIN floating through the break and the opening
       switch injects charge. Reset swapped the selects with no break.
     - costs margin at every mode change
     - Non-overlap made at VDD from the level-shifter outputs, dummy switches
       (a quarter of the switch width, since half-size ones held +17 mV on
       REFIN), a 2-cycle logic break, reset through the same path.
     - ``transitions``: every transition and a reset in each mode with a 10 mV
       rail sine, V(REFIN) and V(G) in the breaks printed, OUT back within
       0.5 mV within 2 us (row ``recovery``, 50 MHz at tt in CI; 50 MHz and
       1 MHz at tt and ss_hot by ``make transitions``).
   * - DR7
     - At ss_hot with both rejections exactly at their rows, half an LSB plus
       the supply and rail sweeps exceed 500 uV before any drift.
     - blocks the offset row
     - Internal targets of 80 dB for both rejections at DC, 150 uV kept for
       temperature.
     - ``trim`` prints the supply, rail and temperature excursions of each
       sample apart.
   * - DR8
     - Between 0.71 pF and 0.8 pF at node A the cin row passes while the 1 MHz
       rail rejection fails at ss_hot.
     - costs margin
     - Node A budgeted at 0.5 pF, and every row run on the extracted core once
       it is drawn.
     - Every row of the models configuration runs on the extracted core, and
       ``core`` holds node A to 0.8 pF on the core alone. The one-off sweep of
       added capacitance at A was not run.
   * - DR9
     - Counting runs gives about 22 minutes of benches on 8 cores before the
       build and faults.
     - costs the 30-minute aim
     - Clock only in bursts, dc as a .dc bench, one ngspice process per trim
       step with every point in it.
     - Bench times recorded in the README.
   * - DR10
     - At ss_hot a 70 dB OTA leaves 0.35% of gain error against the 0.1%
       budgeted.
     - costs margin on gain and inject
     - OTA gain of at least 76 dB at ss_hot.
     - ``dc`` prints V(A) - V(INN) at both points. ``ota`` prints the OTA's
       open-loop gain from an ac run inside the closed loop, held to 76 dB at
       every corner by the row ``ota_gain``.
   * - DR11
     - At code 31 the PMOS-side sources see VDD on their drains while the
       sinks do not, which costs supply rejection and gain.
     - blocks psrr_dc at the code ends
     - Every source into A or MID cascoded, each mirror's reference at its
       outputs' drain voltage.
     - ``psrr`` at codes 0, 16 and 31 and the trim sweep. ``ota`` prints the
       MID balance at zero current and code 16 at every corner: the DAC's source
       and sink currents and the offset current in Rout.
   * - DR12
     - With the loop closed, the admittance of node A is dominated by the loop
       and reads about -300 pF.
     - blocks the cin check
     - The cin bench holds MN's gate for AC.
     - Known-answer test: 0.5 pF added at A raises the reading by 0.5 pF
       within 5% (``tests/test_cin.py``).
   * - DR13
     - At ss_hot, a 1.0 V rail and 50 mV, the rail source and VREF leave MN
       0.37 V, not 0.39 V.
     - minor
     - Figure corrected.
     - ``ota`` prints VDS - Vdsat of MN at 90% and at full scale, held to
       0.1 V at every corner by the row ``mn_headroom``.
   * - R2.1
     - VDDD drops and returns with CLK stopped and RST_N high. Nothing reset
       the controller, so it could wake in short or inject mode once the
       detector let go.
     - blocks the function after a VDDD dip
     - kisrail_pok also holds the controller in reset (POR_N) while VDDD is
       absent and for about 1 us after it returns, and forces sense mode
       until then.
     - ``vddd``: short mode before the dip, TM 00, CLK stopped and RST_N high
       through the return. ``preset``: the flip-flops preset to short, to
       inject with inj_en and to a break (row ``preset_return``).
   * - R2.2
     - A clock burst that ends too early after a TM change leaves every switch
       open and REFIN floating.
     - costs the function after a mode change
     - The pin table in the README states that CLK must give at least 6 rising
       edges after the last TM change.
     - ``transitions`` gives exactly 6 edges after each TM change.
   * - DR14
     - Once the core is drawn, signoff simulates its flat extraction with
       renumbered devices, so reads of device figures such as Vdsat inside the
       core void every run, and a layout fault on A would void runs instead of
       failing a figure.
     - blocks ota_gain and mn_headroom
     - Benches read node voltages of the core only. A, REFIN, G and the OTA's
       tail carry text labels in the layout's top cell. ``mn_headroom`` is now
       the rail drop at full scale before OUT moves 0.5 mV.
     - ``ota`` and ``cin`` on the extracted core. ``signoff extract`` gives the
       core's 11 ports and the inner nets a, refin, g and xota_tail.
   * - DR15
     - The kit's KLayout LVS deck reads M, R and C lines only, so a schematic of
       subcircuit calls reads as an empty circuit.
     - blocks the KLayout LVS target
     - ``layout/cdl.py`` writes a CDL copy of the core into build/, with
       resistor bodies kept, the drawn dummies of the schematic and the ties
       of ``spice/kisrail_core.ties``.
     - ``make lvs-klayout`` in CI.
   * - DR16
     - Equal capacitance on A and REFIN cannot be drawn, and padding REFIN to
       equal A leaves Rsw C_REFIN, about the whole DR1 budget.
     - costs margin on cmrr_1mhz
     - The target is Rin C_A = (Rref + Rsw) C_REFIN. REFIN gets no added
       capacitance.
     - ``core`` prints C_A, C_REFIN and both time constants, extracted, at
       every corner.
   * - DR17
     - A model whose VREF is a pure input misses the current that Rout and the
       buffer's divider return through the 100 Ohm VREF source, about 0.3% of
       gain, and a linear model shows no nonlinearity by construction.
     - costs margin on model_gain
     - The model's VREF port draws the returned current, with the core's
       transconductance and the divider's conductance fitted from block runs.
       Linearity runs on the transistors as a .dc sweep, and only the long
       transient runs on the model.
     - ``model`` (row ``model_gain``, every corner), ``make linearity`` and
       ``make ripple``, recorded in ``doc/records.rst``.
   * - DR18
     - Benches share no results, so a model in the controller's bench would
       run on the file's default values, not on figures fitted at the corner.
     - minor
     - The controller's bench fits the model at tt from block runs itself, with
       the fitting code of the model bench.
     - ``logic`` (row ``logic_bench``).
   * - RV1
     - The operating point failed by every method in 7 of 160 gain runs and 4
       of 60 trim samples (ff_cold, ss_hot), and at the crossing sf, -20 C,
       VDD 3.6 V, VDDD 1.08 V, rail 1.0 V.
     - blocks gain and offset
     - The selector's gate drivers no longer block each other (a latch along
       the solver's steps), and FORCE acts on the level shifters' output gates
       instead of inside their latches. On top, the benches take starting
       values from ``benches/nodeset.spice``, written by ``scripts/nodeset.py``
       from converged operating points at tt and ff_cold.
     - ``gain`` over all 160 runs and ``offset`` over all 60 samples, and the
       crossings of ``make crossings``.
   * - RV2
     - At ss_cold the pedestal sink's current moved 0.146 uA per volt of VDD,
       so psrr_dc was 65.9 dB, flat to 100 kHz.
     - costs the 80 dB budget of DR7
     - The bias block's PMOS cascodes sit in wells tied to their sources, so
       the diode stack leaves the NMOS cascode saturated at 3.0 V and -20 C.
     - ``psrr`` with the row ``psrr_dc_budget`` (75 dB) at every corner, rail
       end and code 0, 16 and 31, and the MID balance printed by ``ota``.
   * - RV3
     - Noise 21.84 uVrms at tt against the 20 uVrms stretch row.
     - stretch
     - Not changed. The OTA's input pair and folding sinks and the buffer's
       sinks, loads and lower feedback resistors dominate, and each remedy costs
       node A's capacitance, the buffer's VREF current or a redesign of the
       buffer. Three attempts on the buffer alone reached 20.06 uVrms at best,
       at four times its current (``doc/failures.rst``).
     - ``noise`` (stretch row).
   * - RV4
     - The whole run took about 177 CPU-minutes before the drawn core.
     - blocks landing on a 2-core machine
     - Starting values for the operating point, one trim search process with a
       reset circuit for each code, shorter transient windows.
     - The bench-time table of the README, with the CPU-minutes of the whole
       ``.ci/run``.
   * - RV5
     - OUT reached 1.59 V at full scale at the end of the VDD ramp. Run again
       with the present detector it reached 1.95 to 2.74 V at every corner,
       from the OTA's PMOS reference line collapsing while VDD rises.
     - stresses the ADC input
     - A start-up hold in the bias block ties MID to VREF until that line has
       been up for about 1.3 us and releases it slowly. The repair inside the
       OTA is left for a later layout pass and is listed.
     - ``startup`` prints the highest OUT (row ``startup_peak``, 1.4 V, every
       corner).
   * - DR19
     - Both circuit faults patch ``spice/kisrail_buf.spice``. Once the buffer
       has its layout key the rows simulate the unpatched extraction, so
       neither fault is caught.
     - blocks the planted faults
     - Each buffer fault is a slip in ``layout/kisrail_buf.py`` as well as in
       the schematic, built by ``make layout``.
     - The fault runs of ``signoff run``: the divider fault gives 17.54 V/V
       (row ``gain_typical``), and the Miller fault 40.7 to 50.8 deg (row
       ``pm_buffer``) and moves the model's fitted buffer pole from 5.75 to
       19.17 MHz at tt.
   * - DR20
     - ``ota.sp`` summed the DAC units' device currents, which an extracted
       DAC renumbers, so every ``ota`` run would be void.
     - blocks ota_gain and mn_headroom
     - No bench reads a device figure inside a drawn block. The DAC's steps
       and its balance at code 16 are read at its port by its own bench.
     - ``ota`` on the extracted DAC; ``block_dac`` in ``kisrail_blocks``
       (rows ``dac_monotonic`` and ``dac_step``).
   * - DR21
     - With kisrail_ana drawn and listed, probes inside it are void under a
       layout fault, and the command benches that name the leaves would run
       the macro's schematic.
     - blocks the layout fault and the extracted offset row
     - For the macro, when it is drawn: probed nets labelled in its top cell,
       the fault's build drawing the macro, the command benches naming it.
     - Not built yet: kisrail_ana is drawn in a later step of the plan.
   * - DR22
     - The channel's benches alone take 129 CPU-minutes, with locked samples
       and corners, so 120 cannot be reached by adding extraction without
       named cuts.
     - blocks the CI target
     - The trim search and the benches in which the controller sits in reset
       hold the controller's outputs through resistors instead of simulating
       its cells, which halves their load and solve time. No row lost a
       corner, sample or rail end.
     - The bench-time table of the README, with the CPU-minutes of the whole
       ``.ci/run``: 177.5 CPU-minutes on a clean clone, over the target, since
       the overload bench and slower transients came on top. Listed in
       ``signoff/pending``.
   * - RV6
     - kisrail_ana joined its blocks with no estimated wire load, although
       schematics are to be simulated with wire loads, and REFSW's
       capacitance enters DR1's REFIN time constant.
     - the specification's simulation rule
     - Kit ``cparasitic`` loads on every net between blocks in kisrail_ana,
       from a floorplan sketch at 0.08 fF/um (Metal3 of 0.3 um over field).
     - ``cmrr`` and ``settle`` at every corner.
   * - RV10
     - The preset bench set the controller's flip-flops by instance number
       with no check that the preset took.
     - a check that cannot fail
     - The bench reads the selects while VDDD rises, where the preset shows
       before the reset path takes over, and prints its figure only if every
       preset showed.
     - ``preset``. A copy with the sel_short preset moved onto another
       register printed no figure at tt.
   * - RV12
     - The clean-clone run took 143 CPU-minutes, one earlier one 150.6, before
       any more block was extracted.
     - blocks landing on a 2-core machine
     - The cuts of DR22.
     - The bench-time table of the README. Not met: 177.5 CPU-minutes, listed
       in ``signoff/pending``.
   * - RV13
     - The committed layout picture was white lines on black in one style.
     - the datasheet's main view
     - ``layout/picture.py`` draws each block with the kit's layer colours on a
       white ground, with close views of the core's input quad and resistor
       array.
     - ``make picture``.
   * - RV14
     - This table opened by calling its findings hand estimates of the
       reviewers.
     - wording
     - The opening says how the findings were made.
     - Reading.
   * - RV8
     - The start-up hold in the bias block covered the OTA's collapsing PMOS
       reference with a clamp device on MID, leaving the root cause in the OTA.
     - a workaround in the signal path
     - The OTA's PMOS reference line now gates its own cascode, with the mirror
       gate one rhigh drop above it, so the line follows VDD up and the vp2
       generator is gone. The hold stays: without it OUT peaked at 1.365 V (tt)
       and 1.446 V (ss_cold), because the DAC's cascode biases settle for about
       5 us after VDD, while every OTA node settles within 1.5 us. With it the
       peak is 1.304 to 1.310 V. Both were run with the buffer's clamp device
       taken out of a schematic copy, so the row does not lean on the clamp.
     - ``startup`` (rows ``startup``, ``startup_edge`` and ``startup_peak``) at
       every corner.
   * - RV9
     - Noise 21.81 uVrms at tt against the 20 uVrms stretch; about 9 uVrms from
       the buffer, and the OTA not tried.
     - stretch
     - The OTA's tail doubled to 40 uA and its folding sinks at a higher
       overdrive, the buffer's pair at 20 uA and 64 um by 1 um a side with
       quieter loads and a 10 kOhm unit divider. A wider OTA pair was not taken,
       because it raised cin to 0.73 pF. The OTA's share fell from 16.3 to 12.8
       uVrms and the buffer's from about 10 to 5.2 uVrms (per-device noise
       summary at tt, core and buffer extracted).
     - ``noise`` (stretch row) and ``idd``.
   * - RV11
     - rppd vmax warnings at hot and skewed corners, and 25 fF from A (23 fF
       from REFIN) to VDD in the extraction, both unexplained.
     - unknown margin on cin, DR1 and the resistor model
     - The kit's rppd and rhigh cards set no vmax, so the model's default of
       9.9e9 V applies, and the warnings come from solver iterates in the first
       Newton attempt or in gmin stepping (4 at tt, 52 at ff_cold, none at
       ss). At the final operating point no resistor sees more than 3.6 V to
       its body. Of the 24.6 fF from A to VDD, 17.6 fF is the input pair's
       channel area counted again at the poly-over-well rate by the kit's
       extraction rules (201.6 um2 at 87.4 aF/um2), on top of the model's gate
       capacitance, so cin_core reads about 0.018 pF high. Nothing real needed
       mending.
     - The dc bench's logs at every corner; a Magic extraction of the core with
       and without the pair's PCells (0.2 fF of the 17.6 fF is real poly).
   * - DR23
     - A clamp ceiling of 1.5 V lay above the start-up row's 1.4 V, and a Vgs
       threshold moves 42 to 124 mV over temperature against the 70 mV window
       between 1.33 V and 1.4 V.
     - blocks the start-up row or clips full scale
     - One ceiling of 1.4 V, with the threshold at 4.5 x VREF made by an rhigh
       string and a reference amplifier with a 160 um2 pair, compared with OUT
       by a fast pair that drives the clamp device at OUT.
     - ``overload`` at every corner with own rows for the peaks at 100 mV and
       250 mV, the recovery and the clamp's current at 1.33 V. The peaks are
       missed by 10 to 69 mV after three recorded attempts and stand in
       ``signoff/pending``; the recovery and the current are met.
   * - RV7
     - A 100 mV drop drove OUT to 2.30 V at ss_hot and 2.3 to 2.6 V elsewhere.
     - stresses the ADC
     - The output clamp of DR23. OUT now peaks at 1.41 to 1.42 V with a 100 mV
       drop and settles near 1.35 V.
     - ``overload`` at every corner.
   * - RV15
     - The README and the datasheet said OUT never rises above its settled
       value during start-up; with VDD and VDDD rising together it does.
     - wording
     - Both state the supply ramp that the start-up bench runs.
     - Reading.
