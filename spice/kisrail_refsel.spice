.subckt kisrail_refsel VDD VSS INP INN T REFSW SENSE SENSEB SHORT SHORTB INJECT INJECTB

* SELECT PRIORITY
* Sense wins over short and short over inject, so a pattern with several selects set (all
* set at once from all off) closes only one switch.
xshortn1 short_en SHORTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; logic only, one gate load
xshortn2 short_en SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 ; as xshortn1
xshortp1 short_mid SENSE VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; stacked pair, 2x
xshortp2 short_en SHORTB short_mid VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; as xshortp1
xshortbn short_en_b short_en VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; drives two gates of the leg
xshortbp short_en_b short_en VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; 2x n for hole mobility
xinjectn1 inject_en INJECTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; logic only, one gate load
xinjectn2 inject_en SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; as xinjectn1
xinjectn3 inject_en SHORT VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; as xinjectn1
xinjectp1 inject_mid1 SENSE VDD VDD sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u              ; three high stack, 3x
xinjectp2 inject_mid2 SHORT inject_mid1 VDD sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; as xinjectp1
xinjectp3 inject_en INJECTB inject_mid2 VDD sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; as xinjectp1
xinjectbn inject_en_b inject_en VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; drives two gates of the leg
xinjectbp inject_en_b inject_en VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; 2x n for hole mobility

* GATE DRIVERS
xlegsense VDD VSS SENSEB gate_sense gate_sense_b kisrail_refsel_leg
xlegshort VDD VSS short_en_b gate_short gate_short_b kisrail_refsel_leg
xleginject VDD VSS inject_en_b gate_inject gate_inject_b kisrail_refsel_leg

* PASS SWITCHES
* Drains (the smaller inner diffusions) face REFSW to keep its capacitance down.
xswsense REFSW gate_sense INN VSS sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u      ; 300 to 600 Ohm at ss -20 C, 3.0 V, rail 1.32 V
xswshort REFSW gate_short INP VSS sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u      ; same as sense, so every mode sees one RC
xswinject REFSW gate_inject T VSS sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     ; as xswshort

* CHARGE INJECTION DUMMIES
* The far side of the sense and short switches is the rail, a low impedance, so most of their
* channel charge returns to it. Half-size dummies held about +17 mV on REFIN at tt (-20 mV with
* none), so they are a quarter size. The inject switch's far side is T, behind Rtest, and REFIN
* was seen to step by about -31 mV when it opens; the loop recovers well inside the break.
xdumsense REFSW gate_sense_b REFSW VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   ; quarter of the switch width
xdumshort REFSW gate_short_b REFSW VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   ; as xdumsense
xduminject REFSW gate_inject_b REFSW VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as xdumsense
.ends kisrail_refsel

.subckt kisrail_refsel_leg VDD VSS ENABLE_B GATE GATE_B

* RISING EDGE DELAY
* A gate closes at once but opens only about 4 ns after its enable, through an rhigh and MIM
* RC, so two switches never conduct together on a mode change. The delay is feed-forward.
* The legs once blocked each other through delayed copies of their gates, and that loop was
* a latch that the DC solver could not settle in some mismatch samples.
xslowp slow_top ENABLE_B VDD VDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; small next to the resistor
xslowr slow_top slow VSS rhigh w=0.5u l=34u                                                                ; about 100 kOhm
xslown slow ENABLE_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                  ; empties the cap in about 0.3 ns
xslowc slow VSS cap_cmim w=6u l=6u                                                                         ; 54 fF, RC about 5.5 ns
xwaitn wait slow VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                      ; one NOR input only
xwaitp wait slow VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                        ; 2x n for hole mobility

* GATE DRIVER
xnorp1 nor_mid ENABLE_B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; stacked pair into about 30 fF
xnorp2 GATE wait nor_mid VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; as xnorp1
xnorn1 GATE ENABLE_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; parallel, switch off in a few 100 ps
xnorn2 GATE wait VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                  ; as xnorn1

* DUMMY GATE
xdummyn GATE_B GATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; one gate delay behind GATE
xdummyp GATE_B GATE VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       ; 2x n for hole mobility
.ends kisrail_refsel_leg
