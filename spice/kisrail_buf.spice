.subckt kisrail_buf VDD VSS IN VREF OUT IREFP IREFN

* BIAS
* A PMOS unit (w=6u l=2u ng=2) and an NMOS unit (w=5u l=8u ng=2) each carry 2.5 uA.
xmpref IREFP IREFP VDD VDD sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; two PMOS units take the 5 uA reference
xmnref IREFN IREFN VSS VSS sg13_hv_nmos w=10u l=8u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; two NMOS units take the 5 uA reference
xmpbnc VBNC2 IREFP VDD VDD sg13_hv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; one unit, 2.5 uA into the NMOS cascode stack
xmnbnc2 VBNC2 VBNC2 VBNC VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; one Vgs above VBNC, puts CASM near 1.2 V
xmnbnc VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode, leaves about 0.4 V on the fold sinks
xmnbpc VBPC IREFN VSS VSS sg13_hv_nmos w=5u l=8u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; one unit, 2.5 uA out of the PMOS cascode diode
xmpbpc VBPC VBPC VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak diode, leaves about 0.34 V on the PMOS sources

* INPUT PAIR AND TAIL
xmptail TAILC IREFP VDD VDD sg13_hv_pmos w=24u l=2u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; four units, 10 uA sets falling slew with Cc
xmptailc TAIL VBPC TAILC VDD sg13_hv_pmos w=24u l=1u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; cascode at the density of the other PMOS cascodes
xmpinp FOLDP IN TAIL TAIL sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; gm 57 uS at 5 uA, Cgg 44 fF on MID
xmpinm FOLDM FB TAIL TAIL sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matches xmpinp

* FOLDED CASCODE
xmnsinkp FOLDP IREFN VSS VSS sg13_hv_nmos w=25u l=8u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u ; five units, 12.5 uA covers the whole tail in slew, long L cuts their offset share
xmnsinkm FOLDM IREFN VSS VSS sg13_hv_nmos w=25u l=8u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u ; matches xmnsinkp
xmncasp STAGE1 VBNC FOLDP VSS sg13_hv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 7.5 uA at low Vgs, keeps STAGE1 swing
xmncasm CASM VBNC FOLDM VSS sg13_hv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; matches xmncasp
xmncasm2 MIRROR VBNC2 CASM VSS sg13_hv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; same size as xmncasm, shields it from the VDD-referred MIRROR node
xmploadm LOADM MIRROR VDD VDD sg13_hv_pmos w=18u l=2u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; three units, 7.5 uA
xmploadp LOADP MIRROR VDD VDD sg13_hv_pmos w=18u l=2u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; matches xmploadm
xmpcasm MIRROR VBPC LOADM VDD sg13_hv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; cascode, same density as the tail cascode
xmpcasp STAGE1 VBPC LOADP VDD sg13_hv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; matches xmpcasm

* OUTPUT STAGE
xmndrv OUT STAGE1 VSS VSS sg13_hv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; gm 0.5 mS into 2 pF, Vdsat 0.16 V allows OUT 0.22 V
xmpsrc SRCC IREFP VDD VDD sg13_hv_pmos w=108u l=2u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u ; 18 units, 45 uA for rising slew plus divider current
xmpsrcc OUT VBPC SRCC VDD sg13_hv_pmos w=108u l=1u ng=18 as=22.32p ad=20.52p ps=127.44u pd=114.84u ; cascode, same density as the tail cascode

* COMPENSATION
xrz1 STAGE1 RZ1 VSS rppd w=2u l=7.5u ; two 1 kOhm units, about 1/gm of xmndrv
xrz2 RZ1 ZC VSS rppd w=2u l=7.5u ; second unit of Rz
xcc ZC OUT cap_cmim w=18u l=18u ; 0.49 pF, GBW about 17 MHz with xmpinp

* FEEDBACK DIVIDER
xrf1 OUT DIV1 VSS rppd w=1u l=96u ; 25 kOhm unit, 200 kOhm string keeps VREF load under 6 uA
xrf2 DIV1 DIV2 VSS rppd w=1u l=96u ; unit 2 of 6 above FB
xrf3 DIV2 DIV3 VSS rppd w=1u l=96u ; unit 3 of 6 above FB
xrf4 DIV3 DIV4 VSS rppd w=1u l=96u ; unit 4 of 6 above FB
xrf5 DIV4 DIV5 VSS rppd w=1u l=96u ; unit 5 of 6 above FB
xrf6 DIV5 FB VSS rppd w=1u l=96u ; unit 6 of 6 above FB
xrf7 FB DIV6 VSS rppd w=1u l=96u ; unit 1 of 2 below FB
xrf8 DIV6 VREF VSS rppd w=1u l=96u ; unit 2 of 2 below FB

* WIRE LOAD
xcwire OUT VSS cparasitic c=20f ; estimated routing to the ADC pin

.ends kisrail_buf
