.subckt kisrail_dac_unit VDD VBP VBPC EN ENB OUT DUMP
xmpsrc DRAIN VBP VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 125 nA, long L for matching
xmpcas STEER VBPC DRAIN VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, holds DRAIN at the reference drain voltage
xmpout OUT ENB STEER VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch, small charge on MID
xmpdump DUMP EN STEER VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmpout so STEER does not move
.ends kisrail_dac_unit

.subckt kisrail_dac VDD VSS OUT T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B IREFP IREFN

* PMOS REFERENCE
* The IREFP diode is a full replica stack with its gate taken at the bottom, so REFDRAIN sits at
* the same voltage as DRAIN in every unit and only the cascodes see the OUT voltage.
xmpref REFDRAIN IREFP VDD VDD sg13_hv_pmos w=32u l=14u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 16 unit fingers, 2 uA
xmprefc REFSTEER VBPC REFDRAIN VDD sg13_hv_pmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 16 unit cascodes
xmprefs IREFP VSS REFSTEER VDD sg13_hv_pmos w=16u l=0.5u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; 16 switches held on

* NMOS REFERENCE AND SINK
* The reference drain REFX is held near 0.35 V by xmnrefc, inside the 0.28 V to 0.56 V range of OUT.
xmnrefc IREFN VCN REFX VSS sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; weak inversion, Vdsat about 0.1 V under the diode
xmnref REFX IREFN VSS VSS sg13_hv_nmos w=96u l=6u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u ; same as xmnsink, 1:1 with IREFN
xmnsink OUT IREFN VSS VSS sg13_hv_nmos w=96u l=6u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u ; 16 units of 125 nA, Vdsat under 0.15 V at 110 C

* CASCODE BIAS
xmpvcn VCN IREFP VDD VDD sg13_hv_pmos w=4u l=14u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two unit sources, 250 nA
xmnvcn VCN VCN VSS VSS sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long diode, VCN about 1 V
xmnbpc VBPC IREFN VSS VSS sg13_hv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; two sink units, 250 nA
xmpbpc VBPC VBPC VDD VDD sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long diode, leaves about 0.35 V on each source

* UNIT SOURCES
* BIT 0
xu0_0 VDD IREFP VBPC T0 T0B OUT VSS kisrail_dac_unit

* BIT 1
xu1_0 VDD IREFP VBPC T1 T1B OUT VSS kisrail_dac_unit
xu1_1 VDD IREFP VBPC T1 T1B OUT VSS kisrail_dac_unit

* BIT 2
xu2_0 VDD IREFP VBPC T2 T2B OUT VSS kisrail_dac_unit
xu2_1 VDD IREFP VBPC T2 T2B OUT VSS kisrail_dac_unit
xu2_2 VDD IREFP VBPC T2 T2B OUT VSS kisrail_dac_unit
xu2_3 VDD IREFP VBPC T2 T2B OUT VSS kisrail_dac_unit

* BIT 3
xu3_0 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit
xu3_1 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit
xu3_2 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit
xu3_3 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit
xu3_4 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit
xu3_5 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit
xu3_6 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit
xu3_7 VDD IREFP VBPC T3 T3B OUT VSS kisrail_dac_unit

* BIT 4
xu4_0 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_1 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_2 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_3 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_4 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_5 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_6 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_7 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_8 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_9 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_10 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_11 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_12 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_13 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_14 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit
xu4_15 VDD IREFP VBPC T4 T4B OUT VSS kisrail_dac_unit

* DUMMIES
* The array's own dummy unit, the rows of dummies below and above the reference rows, and a
* source-sized dummy at both ends of every PMOS row, all off at VDD.
xdummy1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy unit source, array centre
xdummy2 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy unit cascode, array centre
xdummy3 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy4 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy5 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy6 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy7 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy8 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy9 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy10 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy11 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy12 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy13 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy14 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy15 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy16 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy17 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, lower dummy row
xdummy18 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, lower dummy row
xdummy19 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy20 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy21 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy22 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy23 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy24 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy25 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy26 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy27 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy28 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy29 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy30 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy31 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy32 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy33 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, upper dummy row
xdummy34 VDD VDD VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy cascode, upper dummy row
xdummy35 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy36 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy37 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy38 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy39 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy40 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy41 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy42 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, left end of a row
xdummy43 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
xdummy44 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
xdummy45 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
xdummy46 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
xdummy47 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
xdummy48 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
xdummy49 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
xdummy50 VDD VDD VDD VDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy source, right end of a row
* One at each end of both sink rows, off at VSS.
xdummy51 VSS VSS VSS VSS sg13_hv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; dummy finger, sink row end
xdummy52 VSS VSS VSS VSS sg13_hv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; dummy finger, sink row end
xdummy53 VSS VSS VSS VSS sg13_hv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; dummy finger, sink row end
xdummy54 VSS VSS VSS VSS sg13_hv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; dummy finger, sink row end

.ends kisrail_dac
