.subckt kisrail_buf VDD VSS IN VREF OUT IREFP IREFN CLAMP

* BIAS
* A PMOS unit (w=6u l=2u ng=2) and an NMOS unit (w=5u l=8u ng=2) each carry 2.5 uA.
xmpref IREFP IREFP VDD VDD sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; two PMOS units take the 5 uA reference
xmnref IREFN IREFN VSS VSS sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; two NMOS units take the 5 uA reference
xmpbnc VBNC2 IREFP VDD VDD sg13_hv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; one unit, 2.5 uA into the NMOS cascode stack
xmnbnc2 VBNC2 VBNC2 VBNC VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; one Vgs above VBNC, puts CASM near 1.2 V
xmnbnc VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode, leaves about 0.4 V on the fold sinks
xmnbpc VBPC IREFN VSS VSS sg13_hv_nmos w=5u l=8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; one unit, 2.5 uA out of the PMOS cascode diode
xmpbpc VBPC VBPC VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak diode, leaves about 0.34 V on the PMOS sources

* INPUT PAIR AND TAIL
* The pair sits in its own well on TAIL, split in halves ABBA with a dummy finger at each end.
xmptail TAILC IREFP VDD VDD sg13_hv_pmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; eight units, 20 uA, 12 V/us falling slew with Cc
xmptailc TAIL VBPC TAILC VDD sg13_hv_pmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; cascode at the density of the other PMOS cascodes
xmpinp FOLDP IN TAIL TAIL sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; gm 143 uS at 10 uA, a third of the old thermal noise
xmpinm FOLDM FB TAIL TAIL sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; matches xmpinp
xmpdummy1 TAIL TAIL TAIL TAIL sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; dummy finger, pair row end
xmpdummy2 TAIL TAIL TAIL TAIL sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; dummy finger, pair row end

* FOLDED CASCODE
xmnsinkp FOLDP IREFN VSS VSS sg13_hv_nmos w=30u l=8u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; six units, 15 uA covers the whole tail in slew
xmnsinkm FOLDM IREFN VSS VSS sg13_hv_nmos w=30u l=8u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; matches xmnsinkp
xmncasp STAGE1 VBNC FOLDP VSS sg13_hv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 5 uA at low Vgs, keeps STAGE1 swing
xmncasm CASM VBNC FOLDM VSS sg13_hv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; matches xmncasp
xmncasm2 MIRROR VBNC2 CASM VSS sg13_hv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; same size as xmncasm, shields it from the VDD-referred MIRROR node
xmploadm LOADM MIRROR VDD VDD sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 5 uA, long and narrow for low gm
xmploadp LOADP MIRROR VDD VDD sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xmploadm
xmpcasm MIRROR VBPC LOADM VDD sg13_hv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; cascode, same density as the tail cascode
xmpcasp STAGE1 VBPC LOADP VDD sg13_hv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; matches xmpcasm

* OUTPUT STAGE
xmndrv OUT STAGE1 VSS VSS sg13_hv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; gm 0.5 mS into 2 pF, Vdsat 0.16 V allows OUT 0.22 V
xmpsrc SRCC IREFP VDD VDD sg13_hv_pmos w=108u l=2u ng=12 as=23.22p ad=20.52p ps=131.2u pd=112.6u ; 18 units, 45 uA for rising slew plus divider current
xmpsrcc OUT VBPC SRCC VDD sg13_hv_pmos w=108u l=1u ng=12 as=23.22p ad=20.52p ps=131.2u pd=112.6u ; cascode, same density as the tail cascode

* COMPENSATION
xrz1 STAGE1 RZ1 VSS rppd w=2u l=7.5u ; two 1 kOhm units, about 1/gm of xmndrv
xrz2 RZ1 ZC VSS rppd w=2u l=7.5u ; second unit of Rz
xcc ZC OUT cap_cmim w=30u l=30u ; 1.36 pF, keeps the loop crossover near 4 MHz with the larger pair

* FEEDBACK DIVIDER
* One row over substrate, A A A B B A A A with a dummy at each end.
xrf1 OUT DIV1 VSS rppd w=2u l=76u ; 10 kOhm unit, the 80 kOhm string gives 3 uVrms at the input
xrf2 DIV1 DIV2 VSS rppd w=2u l=76u ; unit 2 of 6 above FB
xrf3 DIV2 DIV3 VSS rppd w=2u l=76u ; unit 3 of 6 above FB
xrf4 DIV3 DIV4 VSS rppd w=2u l=76u ; unit 4 of 6 above FB
xrf5 DIV4 DIV5 VSS rppd w=2u l=76u ; unit 5 of 6 above FB
xrf6 DIV5 FB VSS rppd w=2u l=76u ; unit 6 of 6 above FB
xrf7 FB DIV6 VSS rppd w=2u l=76u ; unit 1 of 2 below FB
xrf8 DIV6 VREF VSS rppd w=2u l=76u ; unit 2 of 2 below FB
xrfdummy1 VSS VSS VSS rppd w=2u l=76u ; dummy, row end
xrfdummy2 VSS VSS VSS rppd w=2u l=76u ; dummy, row end

* CLAMP
* TAP is 2/9 of OUT, so the comparator trips at OUT = 4.5 VREF (1.35 V at 0.3 V) and xmcl then
* sinks the source current. The capacitors make the string a compensated divider, so TAP follows
* a fast edge at OUT instead of lagging by the string's 0.5 MOhm and the pair's gates.
xrt1 OUT TAP1 VSS rhigh w=0.5u l=92u ; 272 kOhm unit, the 2.45 MOhm string draws 0.55 uA at 1.33 V
xrt2 TAP1 TAP2 VSS rhigh w=0.5u l=92u ; unit 2 of 7 above TAP
xrt3 TAP2 TAP3 VSS rhigh w=0.5u l=92u ; unit 3 of 7 above TAP
xrt4 TAP3 TAP4 VSS rhigh w=0.5u l=92u ; unit 4 of 7 above TAP
xrt5 TAP4 TAP5 VSS rhigh w=0.5u l=92u ; unit 5 of 7 above TAP
xrt6 TAP5 TAP6 VSS rhigh w=0.5u l=92u ; unit 6 of 7 above TAP
xrt7 TAP6 TAP VSS rhigh w=0.5u l=92u ; unit 7 of 7 above TAP
xrt8 TAP TAP7 VSS rhigh w=0.5u l=92u ; unit 1 of 2 below TAP
xrt9 TAP7 CLAMP VSS rhigh w=0.5u l=92u ; unit 2 of 2 below TAP
xctop OUT TAP cap_cmim w=6u l=6u ; with xcbot and the pair's gate, about the string's 2/9
xcbot TAP CLAMP cap_cmim w=10u l=10u ; see xctop
xmctail CLT IREFP VDD VDD sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; two units, 5 uA
xmcp CLD TAP CLT VDD sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 16 um2 a side, offset about 1 mV, 4.5 mV at OUT
xmcm CLG VREF CLT VDD sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xmcp
xmcd CLD CLD VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide, so CLG rests near VSS and xmcl is off below the threshold
xmco CLG CLD VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xmcd
xmcl OUT CLG CLAMP VSS sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; sinks the 45 uA source at CLG 0.9 V
xrcm CLG CLZ VSS rppd w=1u l=40u ; about 10 kOhm, the zero that steadies the clamp loop
xcm CLZ OUT cap_cmim w=4u l=4u ; clamp loop compensation

.ends kisrail_buf
