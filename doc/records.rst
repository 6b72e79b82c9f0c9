Records outside CI
==================

Two records are too long for CI and run as make targets through ``signoff sim`` with
``tests/records/kisrail_records.toml``, which adds their benches to the channel's
configuration. Both ran at the four corners of the specification (tt, ss_cold, ss_hot,
ff_cold), with no mismatch: the ripple record on 2026-12-25 on the design before the OTA
revision, the output clamp and the drawn buffer and DAC, and not again since, and the
transfer again on 2026-12-26 on commit 3c882ee.

Transfer in 0.5 mV steps
------------------------

``make linearity`` runs ``benches/linearity.sp`` on the transistors, with the core, the buffer
and the trim DAC simulated as their capacitance-only extractions. It is a .dc sweep of the load
from 0 to 5 A in 0.05 A steps, so the shunt drop goes from 0 to 50 mV in 0.5 mV steps (101
points). A model would show no nonlinearity by construction, so this record is taken on the
transistors alone.

The nonlinearity is OUT's largest distance from the straight line through both end points,
input-referred by that line's slope. The error against the ideal transfer (0.3 V + 20 x the
drop) keeps offset and gain and is given in percent of the 1 V output span.

=========  ==================  ======================  ==================
Corner     Nonlinearity (uV)   Error of span (%)       End-point gain (V/V)
=========  ==================  ======================  ==================
tt         5.10                0.228                   20.035
ss_cold    6.32                0.215                   20.019
ss_hot     5.45                0.219                   20.032
ff_cold    5.48                0.223                   20.039
=========  ==================  ======================  ==================

The largest nonlinearity, 6.3 uV, is 0.013% of the 50 mV full scale. The error of span is set
by the VREF source's 100 Ohm, which the returned current lifts by up to about 4.5 mV at full
scale, and by the buffer's divider current through it. On the design before the OTA revision,
the clamp and the drawn buffer and DAC, the same record gave 4.97, 6.28, 4.84 and 5.44 uV and
an error of span of 0.132 to 0.141 %.

Switching load with rail ripple
-------------------------------

``make ripple`` runs ``scripts/ripple.py``, which comes from the Verilog-A model and not from
the transistors. The script fits the model at the corner from block runs, as the ``model``
bench does, and runs 1 ms of a load that switches between 0.5 A and 4.5 A after dwells of 2
to 40 us drawn from a generator with seed 7 (48 edges, 100 ns each). The rail carries 20 mV
at 150 kHz and 10 mV at 1 MHz at the same time. Away from the first 2 us after each load
edge, OUT is compared with its straight line against the shunt drop, so gain and offset drop
out and what is left is the rail ripple at the output, input-referred.

=========  ========================  ========================  ===============
Corner     Largest deviation (uV)    RMS deviation (uV)        Gain (V/V)
=========  ========================  ========================  ===============
tt         7.30                      4.12                      20.036
ss_cold    6.18                      3.49                      20.026
ss_hot     12.36                     6.93                      20.033
ff_cold    5.02                      2.84                      20.040
=========  ========================  ========================  ===============

The model's rail term is a DC rejection with one zero, fitted from the core's common-mode
response up to four times its DC value, so the ripple above about 1 MHz is an estimate.
A first run of this record gave about three times these figures. The model's held reference
then had a 0.4 ns lag of its own, which the transistors do not have because Rin C_A matches
(Rref + Rsw) C_REFIN. The model's switches into REFIN now close with 10 S, a lag of 10 ps.
