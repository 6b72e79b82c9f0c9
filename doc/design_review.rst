Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and the kit's model files. The findings below are hand estimates of
the reviewers, each with the case that fails, what the design now does about it
and the bench or run that covers it. A second reading of the plan added R2.1 and
R2.2. Where the cover is not built yet, the row says so and the item stands in
``signoff/pending``.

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
       ``startup_edge``). The test-mode case is pending, since a bench cannot
       add an offset inside the OTA.
   * - DR4
     - sf at -20 C, VDD 3.6 V and VDDD 1.08 V. The level shifter's input NMOS
       must beat PMOS pull-ups driven by the full VDD.
     - blocks test modes and trim
     - Level shifter sized for that crossing.
     - Block bench of the level shifter at the crossing, outside CI; the
       project's crossing run is pending.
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
     - Pending: the bench through every transition and a reset in each mode
       with the rail stimulus on is not built yet.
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
     - Pending: the core is not drawn yet.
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
     - ``psrr`` at codes 0, 16 and 31 and the trim sweep. The MID current
       balance from the operating point is pending.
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
       through the return. Presetting the flip-flops to each wrong mode is
       pending.
   * - R2.2
     - A clock burst that ends too early after a TM change leaves every switch
       open and REFIN floating.
     - costs the function after a mode change
     - The pin table in the README states that CLK must give at least 6 rising
       edges after the last TM change.
     - ``testmode`` gives exactly 6 edges after each change.
