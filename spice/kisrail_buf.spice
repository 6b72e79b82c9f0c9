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
* A small amplifier holds VR at 4.5 VREF through the rhigh string (1.35 V at 0.3 V). A fast pair
* compares OUT itself with VR, so no divider slows the loop, and drives CLG through xrlg above
* the replica diode xmcr. The threshold is thus the pair's balance rather than a Vgs, CLG needs
* only about 0.3 V of swing, and OUT is the loop's one slow node, so no Miller network is needed.
* Note that the threshold moves 4.5 times as far as VREF. In the channel VREF sits 4 mV above its
* source at full scale and 8 mV with 250 mV held, so VR is 17 to 35 mV above its stand-alone value.
* A low-pass on VREF does not help: the first overshoot comes before VREF has moved, and the gate
* of xmrm, coupled to its well, lifts a filtered VREF during the VDD ramp.
xrt1 VR TAP1 VSS rhigh w=2u l=92u ; 64 kOhm unit, the 577 kOhm string takes 2.3 uA of xmrl
xrt2 TAP1 TAP2 VSS rhigh w=2u l=92u ; unit 2 of 7 above TAP
xrt3 TAP2 TAP3 VSS rhigh w=2u l=92u ; unit 3 of 7 above TAP
xrt4 TAP3 TAP4 VSS rhigh w=2u l=92u ; unit 4 of 7 above TAP
xrt5 TAP4 TAP5 VSS rhigh w=2u l=92u ; unit 5 of 7 above TAP
xrt6 TAP5 TAP6 VSS rhigh w=2u l=92u ; unit 6 of 7 above TAP
xrt7 TAP6 TAP VSS rhigh w=2u l=92u ; unit 7 of 7 above TAP
xrt8 TAP TAP7 VSS rhigh w=2u l=92u ; unit 1 of 2 below TAP
xrt9 TAP7 VSS VSS rhigh w=2u l=92u ; unit 2 of 2 below TAP
xctop VR TAP cap_cmim w=6u l=6u ; with xcbot and the pair's gate, about the string's 2/9
xcbot TAP CLAMP cap_cmim w=10u l=10u ; see xctop; without the pair the string's pole sits inside the loop
xmrtail RT IREFP VDD VDD sg13_hv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; one unit, 2.5 uA
xmrp RD TAP RT VDD sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 160 um2 a side, its offset counts 4.5 times at OUT
xmrm RX VREF RT VDD sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matches xmrp
xmrd RD RD VSS VSS sg13_hv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 200 um2, long for matching
xmrx RX RD VSS VSS sg13_hv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches xmrd
xmrs VR RX VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second stage, small so RX stays fast
xmrl VR IREFP VDD VDD sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; two units, 5 uA for the string and xmrs
xcr RX VR cap_cmim w=20u l=20u ; Miller capacitor, well inside the pole of the long mirror
xcvr VR CLAMP cap_cmim w=20u l=20u ; holds VR within 3 mV while OUT kicks the fast pair's tail
xmctail CLT IREFP VDD VDD sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; six units, 15 uA
xmcp CLD OUT CLT VDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; wide for gain, its offset counts once at OUT
xmcm CLG VR CLT VDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; matches xmcp
xmcd CLD CLD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 um2, a larger mirror makes the clamp loop ring
xmco CLG CLD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xmcd
xrlg CLG CLB VSS rhigh w=0.5u l=50u ; about 160 kOhm, sets the gain from OUT to CLG
xmcb CLB IREFP VDD VDD sg13_hv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; one unit, 2.5 uA into the replica
xmcr CLB CLB VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; xmcl carries about 15 uA at balance
xmcsh CLG IREFN VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA out of CLG moves the balance 8 mV above VR
xmcl OUT CLG CLAMP VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; sinks the source current a few mV above VR

.ends kisrail_buf
