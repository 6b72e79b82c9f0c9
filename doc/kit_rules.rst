Own layout rules and the kit's KLayout LVS
==========================================

Two of the kit's rules are measured on the drawn core by a script of our own, and the
core is also compared by the kit's KLayout LVS deck. Both run on
``build/gds/kisrail_core.gds``.

Layout rules
------------

``layout/kit_rules.py GDS [CELL]`` reads the GDS with the klayout module, flattens the
cell and prints one count of violations for each rule. A count is the number of separate
marker areas, so two lines too close along one stretch count once. The script exits
non-zero, and prints no figure, when the file is missing or unreadable, the cell is not
there, or the cell holds no Activ or no Metal1.

==============================================  ==========  =====================================================================
Figure                                          Kit rule    Counted
==============================================  ==========  =====================================================================
``lub_violations``                              LU.b        N+ area in the substrate with a part farther than 20 um from a tie
``m1_e_violations``                             M1.e        Metal1 space under 0.22 um beside a line wider than 0.3 um, run above 1 um
``m1_f_violations``                             M1.f        Metal1 space under 0.6 um beside a line wider than 10 um, run above 10 um
``m2_e_violations`` to ``m5_e_violations``      M2.e-M5.e   Metal2 to Metal5 space under 0.24 um beside a line wider than 0.39 um, run above 1 um
``m2_f_violations`` to ``m5_f_violations``      M2.f-M5.f   Metal2 to Metal5 space under 0.6 um beside a line wider than 10 um, run above 10 um
``tm2_br_violations``                           TM2.bR      TopMetal2 space under 5 um beside a line wider than 5 um, run above 50 um
``wide_metal_violations``                                   the sum of the wide-line counts
==============================================  ==========  =====================================================================

The layer numbers and derivations are those of the kit's layer table and DRC deck:

- An N+ area is Activ (1/0) not covered by pSD (14/0) or nSD.block (7/21), outside NWell
  (31/0) and PWell.block (46/21).
- A substrate tie is Activ under pSD outside the same wells. It counts by its layers
  alone, as in the kit's deck.
- A wide line is the part of a metal shape left after the shape is shrunk and grown again
  by half the width, so a line of exactly the threshold width is not wide.

For LU.b every part of an N+ area must lie within 20 um of a tie, measured in a straight
line. The ties are grown by a 256-sided polygon inscribed in a circle one grid step short
of 20 um, and every piece of N+ area left outside counts. The kit's deck grows the ties
by octagons and flags only an N+ shape that the grown ties do not reach at all, so an
area that starts within 20 um and runs on beyond it passes there and fails here.

For the wide-line rules, every edge of the layer is checked against the edges of the wide
parts. A pair closer than the space whose projection is longer than the run counts, which
takes in notches between a wide part and an arm of its own shape. TopMetal2 inside IND
(27/0) is left out, because the kit's TM2.bR leaves inductors out.

We ran the kit's DRC deck (tables latchup, metal1, metaln and topmetal2) on a test layout
with a wide line and a neighbour just under, at and just over each limit of every
wide-line rule. Both found the same 33 markers, 3 per rule. Of six N+ areas placed about
20 um from a tie, the kit's deck flagged the 2 that lay wholly beyond 20 um, and the
script flagged those and the 2 that crossed it. The script finds no violation in the
kit's SRAM macro RM_IHPSG13_1P_64x64_c2_bm_bist, which it measures in about 8 s.

KLayout LVS
-----------

The kit's deck reads device lines (M, R, C) and not calls of the kit's models, so
``layout/cdl.py`` writes a CDL copy of each drawn block's schematic, and
``layout/klayout_lvs.py`` runs the deck on it. ``make lvs-klayout`` does both for every
drawn block.

The deck extracts every ptap1 and ntap1 PCell as a two-terminal tap device between the
tie's net and the substrate or well under it, and compares taps by area and perimeter
after summing taps in parallel. The bodies of the devices therefore sit on the substrate
or well net, not on VSS, VDD or INP. The schematic has no ties, so the CDL takes them
from the block's tie list (``spice/kisrail_core.ties`` for the core). That list is written
by hand from the tie PCells that the block's layout script places, one line for each group of equal PCells (model, tied
net, body net, w, l and count), and must be edited whenever the layout's ties change. A
stale list shows up in the deck's report as a tap whose area or perimeter differs.

=========================================  ===================================================================
Schematic or tie line                      CDL line
=========================================  ===================================================================
``xmn A G MID VSS sg13_hv_nmos ...``       ``Mmn A G MID substrate sg13_hv_nmos ...``
``xrin1 INP rin1 INP rppd ...``            ``Rrin1 INP rin1 inp_well rppd ...`` (body kept as the third node)
``xccomp G VSS cap_cmim ...``              ``Cccomp G VSS cap_cmim ...``
a ``cparasitic`` wire estimate             left out, because wire estimates are not drawn
``xota VDD VSS ... kisrail_ota``           ``xota VDD VSS ... substrate vdd_well kisrail_ota``
``ptap1 VSS substrate 1u 177.95u 2``       ``Rtie1 VSS substrate ptap1 w=1u l=177.95u``, twice
=========================================  ===================================================================

A body terminal (the fourth node of a MOS, the third of a poly resistor) on a tied net
is moved to that net's body net, and a subcircuit whose bodies reach a tied net through
a port gets the body net as an extra port. Other nodes and all parameters are copied
unchanged. The deck compares the total width and the length of each MOS and ignores ng.
The script stops with an error on a model or line that it does not know, a missing
include or tie list, a tied net that is not in the top cell, a net tied to two body nets,
or a body net whose name is already in use.

The deck keeps shorted dummies, so the schematic holds every drawn dummy as a real
shorted device: the 24 rppd units around the resistor rows (4 on VSS, 20 on INP) and the
4 PMOS fingers at the ends of the input pair (all on VDD). With them in the schematic, the
dc bench still gives a gain of 20.02 V/V at tt, and the sign-off LVS by Magic and netgen
still matches.

``klayout_lvs.py GDS CDL CELL [RUN_DIR]`` runs the deck in deep mode with strict ports and
writes everything under ``build/lvs/klayout``, which it empties first. The deck's runner
exits with 0 on a mismatch too, so its exit code is not used. A match needs the deck's
log to say "Netlists match" and not "Netlists don't match", and every circuit in the
cross-reference of its report (``.lvsdb``) to match, with each schematic port on a layout
net of the same name. A device paired with other sizes counts as a mismatch. A missing
log or report is a failure. On a mismatch the script lists the unpaired devices, nets and
ports.

On the core the deck runs in about 5 s and reports a match. We also ran it on the layout
with the planted Rout strap fault, which fails, and with a tie list one substrate strip
short, which fails on the ptap1 area and perimeter.

Note that the deck expects the following of the layout:

- Ports and labelled inner nets are read only from the text purpose of each metal (8/25
  for Metal1, 10/25 for Metal2 and so on). Labels on other purposes give no ports, which
  fails the strict port check. Labels on inner nets (A, REFIN, G, the OTA's tail) are
  allowed and do not become ports.
- A tie is extracted as a tap device only where its PCell's label (sub! or well) lies on
  TEXT (63/0), inside the NWell or, for ptap1, the Substrate (40/0) shape that the PCell
  draws. Ties drawn as plain layers elsewhere are wires, and their nets join the
  substrate or well directly.
- The nmosHV and pmosHV PCells leave the gates of their fingers apart, so they must be
  joined in the wiring.
