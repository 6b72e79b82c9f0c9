Crossings
=========

The locked corners pair slow devices with worst-case passives and fast devices with
best-case passives, each at one end of the supply, rail and temperature ranges. Before the
corners count as closed, each block's shortest bench runs once at the crossings that the
specification's ranges also allow: fast and hot at the low supply, the two skewed processes,
and passives against transistors. These runs are outside CI and are recorded here, failures
included.

Crossings
---------

Each crossing takes one rail and one VDDD, the worst that the ranges allow for what it tests:

- ``ff_hot`` is fast and hot at 3.0 V with best-case passives. The 1.0 V rail leaves MN and the
  pedestal sink the least headroom, and leakage is highest.
- ``sf_cold`` is the level-shifter case of DR4. The shifters' input NMOS is driven from 1.08 V
  against PMOS driven from 3.6 V. The 1.32 V rail leaves the NMOS sense and short switches the
  least gate drive.
- ``fs_hot`` has slow PMOS at 110 C and 3.0 V. The 1.32 V rail leaves the PMOS input pair the
  least VDD - VCM.
- ``ss_hot_bcs`` is ss_hot with best-case passives, so the compensation capacitors are small
  against slow devices.
- ``ff_cold_wcs`` is ff_cold with worst-case passives, so the resistors and wire loads are large
  against fast devices.

The skewed crossings keep typical passives, since the passives are crossed in the last two.
VDDD is 1.08 V wherever the crossing does not bound the fastest edges, because the lowest
VDDD gives the shifters the least drive. ``ff_cold_wcs`` keeps the 1.32 V of ff_cold, where the
fast edges of the controller and shifters are what the crossing looks for.

===========  =======  =======  ========  ========  ========  ========
Crossing     Process  VDD (V)  Temp (C)  Rail (V)  VDDD (V)  Passives
===========  =======  =======  ========  ========  ========  ========
ff_hot       ff       3        110       1         1.08      bcs
sf_cold      sf       3.6      -20       1.32      1.08      typ
fs_hot       fs       3        110       1.32      1.08      typ
ss_hot_bcs   ss       3        110       1         1.08      bcs
ff_cold_wcs  ff       3.6      -20       1.32      1.32      wcs
===========  =======  =======  ========  ========  ========  ========

Benches
-------

==========  ==============================================================
Bench       Blocks that it shows working
==========  ==============================================================
dc          core, buffer and trim DAC (gain from 10% to 90% of full scale)
ota         OTA open-loop gain, MN headroom, MID balance and sink headroom
loop        OTA loop, at 0, 25 and 50 mV and at both trim edges
buffer      buffer loop into the 2 pF ADC input
cin         node A
psrr        bias lines and their cascodes, at trim codes 0, 16 and 31
testmode    level shifters, switches, test sink and controller state
startup     bias, detector and both loops from VDD rising
==========  ==============================================================

Running them
------------

``make crossings`` runs ``scripts/crossings.py``, which calls ``signoff sim`` once for every
bench and crossing with ``--samples 0`` and the crossing's rail (``--at vrail=...``), three
simulations at a time, and writes ``build/crossings/crossings.rst`` and ``record.json``. The
configuration ``tests/crossings/kisrail_crossings.toml`` includes ``signoff/kisrail.toml`` and
adds the five crossings as corners, so every bench, cell, layout key and row is the
project's own. It is kept out of ``signoff/`` because ``signoff run`` would otherwise run every
row at these corners as well. The script exits non-zero when a run stops, prints no figure,
cannot be read or misses its row.

Each run reports the figures that ``signoff sim`` judged against the row limits of the
configuration. Rows with mismatch (``gain``, ``offset``) are left out by ``--samples 0``, so the
gain is held to ``gain_typical``, which has the same limits. Figures that no row bounds are
listed as printed.

Results
-------

The tables below were written by ``scripts/crossings.py`` from the run of 2026-12-25 18:23
UTC (``python3 scripts/crossings.py --out build/h_cross/crossings``, the command that
``make crossings`` runs, with another output folder). Every run simulated the drawn core as
its C-only extraction from ``build/gds/kisrail_core.gds`` and the other blocks as schematics
with estimated wire loads. ``signoff sim`` labels such figures "on the schematic" because
blocks other than the core are schematics. The run took 54.4 CPU-minutes and about 19
minutes on three cores.

========  ==============  ===========================  ====  =======  ========  =======  ==========  ===========  ======
Bench     Row             Limit                        Unit  ff_hot   sf_cold   fs_hot   ss_hot_bcs  ff_cold_wcs  Result
========  ==============  ===========================  ====  =======  ========  =======  ==========  ===========  ======
startup   startup         at most 10                   us    2.8202   2.8686    3.3087   3.6009      2.4574       pass
startup   startup_edge    at most 10                   us    2.8039   2.877     3.3069   3.6462      2.4518       pass
testmode  inject          at most 1                    %     0.1765   0.067518  0.13706  0.18198     0.021459     pass
testmode  short           at most 500                  uV    0.03     0.02      0.02     0.025       0.025        pass
loop      pm_ota          at least 55                  deg   73.468   72.367    74.815   74.108      73.089       pass
loop      pm_edge         at least 55                  deg   78.355   75.965    79.121   78.813      76.295       pass
psrr      psrr_dc         at least 60                  dB    86.763   85.096    86.381   86.874      83.929       pass
psrr      psrr_1mhz       at least 30                  dB    43.898   46.847    43.323   43.73       46.434       pass
psrr      psrr_dc_budget  at least 75                  dB    86.763   85.096    86.381   86.874      83.929       pass
buffer    pm_buffer       at least 55                  deg   68.693   68.266    70.949   69.329      69.732       pass
ota       ota_gain        at least 76                  dB    95.161   98.753    95.56    96.271      98.073       pass
ota       mn_headroom     at least 0.1                 V     0.36523  0.69004   0.68528  0.36512     0.69012      pass
dc        gain_typical    at least 19.6, at most 20.4  V/V   20.034   20.013    20.027   20.035      20.004       pass
cin       cin             at most 0.8                  pF    0.48169  0.48933   0.47673  0.47173     0.49156      pass
========  ==============  ===========================  ====  =======  ========  =======  ==========  ===========  ======

No run failed and no row was missed. Figures printed without a row:

========  ==================  ======================  ======================  ======================  ======================  ======================
Bench     Figure              ff_hot                  sf_cold                 fs_hot                  ss_hot_bcs              ff_cold_wcs
========  ==================  ======================  ======================  ======================  ======================  ======================
startup   final               0.22437..1.3011         0.22573..1.3014         0.22501..1.3013         0.22434..1.3011         0.22628..1.3014
startup   settled             3.0022e-06..3.0202e-06  3.0291e-06..3.077e-06   3.4523e-06..3.5086e-06  3.7892e-06..3.8462e-06  2.5899e-06..2.6574e-06
startup   peak                1.9787..1.9958          2.3744..2.4079          2.2012..2.2268          2.0751..2.0922          2.4288..2.464
startup   out_peak_v          1.9958                  2.4079                  2.2268                  2.0922                  2.464
startup   peak_zero_v         1.9795                  2.3758                  2.2026                  2.076                   2.4304
startup   peak_full_v         1.9958                  2.4079                  2.2268                  2.0922                  2.464
testmode  logic_high          1.08                    1.08                    1.08                    1.08                    1.32
testmode  out_now             0.29939..0.77093        0.30073..0.81693        0.30002..0.82517        0.2994..0.76815         0.30124..0.86989
testmode  select_now          1.08                    1.08                    1.08                    1.08                    1.32
testmode  drop_now            0.023535                0.025793                0.026221                0.023395                0.028427
testmode  enable_now          1.08                    1.08                    1.08                    1.08                    1.32
loop      crossover_hz        1.2212e+06..4.7227e+06  2.444e+06..6.2439e+06   1.3482e+06..4.3223e+06  1.1676e+06..4.5011e+06  2.6596e+06..5.987e+06
loop      phase_at_crossover  -106.53..-95.029        -107.63..-98.394        -105.19..-95.597        -105.89..-94.94         -106.91..-99.064
buffer    crossover_hz        3.9526e+06..4.0545e+06  4.8118e+06..4.8859e+06  3.4946e+06..3.5815e+06  3.8058e+06..3.9027e+06  4.4496e+06..4.5218e+06
buffer    phase_at_crossover  -111.31..-110.06        -111.73..-110.81        -109.05..-108.05        -110.67..-109.48        -110.27..-109.48
ota       dac_source_ua       2.0312                  2.0369                  2.0298                  2.0262                  2.0414
ota       dac_sink_ua         2.0253                  2.0317                  2.0234                  2.0188                  2.0365
ota       dac_balance_ua      0.0058611               0.0051836               0.0064497               0.0074667               0.0048749
ota       mid_offset_ua       -0.0055148              0.022682                0.009207                -0.0077743              0.035854
ota       rin_current_ua      0.0081357               0.0073482               0.0070889               0.0059864               0.0084255
ota       mn_vds_fs_v         0.37217                 0.69234                 0.69236                 0.37219                 0.69252
ota       rail_limit_v        0.63477                 0.62996                 0.63472                 0.63488                 0.62988
ota       sink_vds_v          0.28106                 0.27969                 0.27923                 0.28108                 0.27784
dc        ota_error_10_uv     -14.114                 -13.963                 -12.306                 -10.385                 -16.076
dc        ota_error_90_uv     -7.4265                 -10.184                 -6.0285                 -4.5219                 -12.082
========  ==================  ======================  ======================  ======================  ======================  ======================

CPU seconds of each run:

========  ======  =======  ======  ==========  ===========
Bench     ff_hot  sf_cold  fs_hot  ss_hot_bcs  ff_cold_wcs
========  ======  =======  ======  ==========  ===========
startup   159     204      172     163         193
testmode  64      69       73      67          53
loop      218     89       189     189         89
psrr      85      66       88      87          70
buffer    95      20       92      95          19
ota       96      29       99      93          33
dc        36      7        36      36          7
cin       23      8        21      22          8
========  ======  =======  ======  ==========  ===========

The hot crossings take two to five times the CPU of the cold ones in every bench but
``startup`` and ``testmode``.

Start-up overshoot
------------------

OUT rises to 2.0 to 2.46 V for about 0.3 us near the end of the VDD ramp at every crossing,
at zero current as well as at full scale (``out_peak_v`` above). No row bounds it. The first
review of the channel (RV5) asks for OUT to stay under 1.4 V during start-up.

A copy of the ``startup`` run at ``sf_cold`` and zero current, with more nodes saved, shows the
cause:

- The OTA's PMOS reference (xrefp, xrefpc in kisrail_ota) conducts only once its cascode
  gate vp2 is pulled down, and vp2 is pulled down by a sink on IREFN_OTA from the bias block.
  Until IREFN_OTA has come up, at VDD near 2.7 V, vp2 follows VDD, xrefpc is off, and the
  bias block's 5 uA sink holds IREFP_OTA at 0.02 V. Every PMOS of the OTA that is gated by
  IREFP_OTA then sees its full VSG, and vn2 sits at VDD.
- When vp2 falls (about 1.0 us), IREFP_OTA and vn2 snap to their settled values and G is
  thrown from 0.41 V to 1.68 V. MN conducts about 50 uA and MID reaches 0.79 V, so the buffer
  drives OUT to 2.2 V. G comes back, undershoots and settles at 1.03 V by about 2 us.
- Separately, while VDD is below about 2.5 V the sense switch cannot pass the 1.32 V rail at
  sf_cold, so REFIN floats up to 1.95 V. Its share in the excursion was not separated.
- The trim DAC's bias lines follow VDD from the start of the ramp in this run, so the
  overshoot seen earlier at tt and put down to the DAC's bias needs checking against this path.

A second copy of the same run with a diagnostic NMOS (1 um by 0.45 um) from G to VSS, gated by
the detector's FORCE, which stays asserted until about 1.15 us in this ramp, kept OUT under
1.01 V. That confirms the path through G but is not a fix, because FORCE is also asserted while
VDDD is absent, when the channel must keep sensing (row ``vddd_absent``). We propose either:

- a clamp of G to VSS driven by a power-on signal of VDD alone, held until the OTA's bias lines
  have settled (about 0.5 us after the ramp at sf_cold), or
- a start-up path for vp2 that does not wait for IREFN_OTA, so that the OTA's PMOS reference
  conducts as soon as VDD exceeds two gate-source voltages.

Neither proposal has been simulated in the circuit. A row bounding ``startup.out_peak_v`` at
1.4 V would hold the result.

Start-up after the hold
-----------------------

The bias block has since gained a start-up hold that ties MID to VREF until the OTA's PMOS
reference line has been up for about 1.3 us (see the design failure notes). ``startup`` was run
again at every crossing on 2026-12-25 at 20:21 UTC with
``python3 scripts/crossings.py --bench startup --jobs 2 --out build/me/cross_startup``, core
extracted and the other blocks as schematics, 16.8 CPU-minutes:

=======  ============  ===========  ====  ======  =======  ======  ==========  ===========  ======
Bench    Row           Limit        Unit  ff_hot  sf_cold  fs_hot  ss_hot_bcs  ff_cold_wcs  Result
=======  ============  ===========  ====  ======  =======  ======  ==========  ===========  ======
startup  startup       at most 10   us    2.8478  4.0124   3.2958  3.6546      5.3511       pass
startup  startup_edge  at most 10   us    2.8949  4.0122   3.3841  3.684       5.3686       pass
startup  startup_peak  at most 1.4  V     1.3204  1.3014   1.3065  1.3528      1.3014       pass
=======  ============  ===========  ====  ======  =======  ======  ==========  ===========  ======

The other benches of the table above were not run again after the hold, which acts only while
VDD rises.

Level-shifter edges
-------------------

DR4 asks for the shifters' edges at ``sf_cold`` and ``fs_hot`` within the controller's break.
``testmode`` holds each mode by setting the controller's registers, so above it shows the
shifters' levels in each mode at every crossing but not their edges. The ``transitions`` bench
switches them and is not yet a bench of the configuration, so it is not part of
``make crossings``. It was tried through a configuration in ``build/`` that adds the bench to the
crossings, core extracted and the other blocks as schematics, on 2026-12-25 between 18:42
and 19:15 UTC:

==========  =====  ============================================================
Crossing    Chain  Outcome
==========  =====  ============================================================
tt          1      ran through, ``recovery_us`` = 0.18, ``refin_break_step_mv`` = 64.5
sf_cold     1      stopped at 7.56 us with a timestep too small at node rail
sf_cold     2      stopped at 26.0 us with a timestep too small at node rail
fs_hot      1      ran through, ``recovery_us`` = 0.25, ``refin_break_step_mv`` = 55.6
fs_hot      2      ran through, ``recovery_us`` = 0.26, ``refin_break_step_mv`` = 63.8
==========  =====  ============================================================

Chain 1 stopped on the third clock edge after TM leaves inject, where sel_inject falls and
the inject switch opens. Chain 2 stopped on the first clock edge after TM leaves inject for
short, where only the synchroniser moves and no analog switch does. So the stops are not tied
to one circuit event. The rail node sits between 5 mOhm and 10 mOhm with only device and
wire capacitance, and ngspice loses it at fast logic edges.

A copy of the chain 1 deck that ends at 7.6 us instead of 38.7 us passed the first of these
edges with a smallest step of 0.48 ps, so that stop depends on the step history and not on a
state that the circuit cannot reach. The copy shows the shifter's INJECTB rising within about
0.7 ns and INJECT falling about 0.5 ns later, both at full swing, so the shifters switch well
inside the break at this crossing. REFIN, which floats during the break, steps from 1.286 V
to 1.255 V as the switch opens, and the loop follows it (MID rises from 0.43 V toward 0.56 V)
until the sense switch closes. In inject mode the far side of the switch is T, behind Rtest,
and not a low-impedance rail, so more of the channel charge stays on REFIN than the dummy
sizing assumes. Note that ``refin_break_step_mv`` at tt is already 64.5 mV, of which about
25 mV is the injected voltage.

We propose:

- to find, at ``sf_cold``, which edge makes the rail node stiff (the level-shifter outputs swing
  3.6 V in a few hundred ps), and to slow the switch-gate edges in kisrail_refsel_leg to a few
  ns, which the 40 ns break at 50 MHz allows, before any solver aid is added to the bench,
- to size the inject switch's dummy again for the high-impedance T side.

Not covered
-----------

- Each crossing was run at one rail. ``cmrr``, ``settle``, ``channel``, ``idd``, ``noise`` and the
  trim search were not run at the crossings.
- Mismatch was not simulated at the crossings.
