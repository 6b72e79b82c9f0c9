.subckt kisrail_bias VDD VSS IBIAS INJ_EN INJ_ENB T MID VREF IREFP_OTA IREFP_PED IREFP_BUF IREFP_DAC IREFN_OTA IREFN_PED IREFN_BUF IREFN_DAC

* NMOS REFERENCE
* Stacked diodes, so every cascoded output sees its bottom device at the reference's drain voltage.
* Bottom devices are 1u x 4u fingers at 0.5 uA each, cascodes 0.5u x 1u fingers at 0.5 uA each.
xmcn0 IBIAS IBIAS nref VSS sg13_hv_nmos w=10u l=1u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u    ; 10 uA, cascode bias
xmn0 nref nref VSS VSS sg13_hv_nmos w=20u l=4u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u        ; 10 uA, long for matching

* NMOS SINKS
xmn1 nd1 nref VSS VSS sg13_hv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u           ; 5 uA to the OTA
xmc1 IREFP_OTA IBIAS nd1 VSS sg13_hv_nmos w=5u l=1u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u
xmn2 nd2 nref VSS VSS sg13_hv_nmos w=6u l=4u ng=6 as=1.44p ad=1.14p ps=10.9u pd=8.28u           ; 3 uA pedestal source
xmc2 IREFP_PED IBIAS nd2 VSS sg13_hv_nmos w=3u l=1u ng=6 as=0.72p ad=0.57p ps=6.88u pd=5.28u
xmn3 nd3 nref VSS VSS sg13_hv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u           ; 5 uA to the buffer
xmc3 IREFP_BUF IBIAS nd3 VSS sg13_hv_nmos w=5u l=1u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u
xmn4 nd4 nref VSS VSS sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u           ; 2 uA to the trim DAC
xmc4 IREFP_DAC IBIAS nd4 VSS sg13_hv_nmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xmn5 nd5 nref VSS VSS sg13_hv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u           ; 5 uA into the PMOS reference
xmc5 pcas IBIAS nd5 VSS sg13_hv_nmos w=5u l=1u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u


* PMOS REFERENCE
* Bottom devices are 2u x 4u fingers at 0.5 uA each, cascodes 1u x 1u fingers.
xmp0 pref pref VDD VDD sg13_hv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u       ; 5 uA, long for matching
xmcp0 pcas pcas pref pref sg13_hv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u       ; cascode bias

* PMOS SOURCES
xmp1 pd1 pref VDD VDD sg13_hv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u          ; 5 uA to the OTA
xmq1 IREFN_OTA pcas pd1 pd1 sg13_hv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xmp2 pd2 pref VDD VDD sg13_hv_pmos w=12u l=4u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u         ; 3 uA pedestal sink
xmq2 IREFN_PED pcas pd2 pd2 sg13_hv_pmos w=6u l=1u ng=6 as=1.44p ad=1.14p ps=10.9u pd=8.28u
xmp3 pd3 pref VDD VDD sg13_hv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u          ; 5 uA to the buffer
xmq3 IREFN_BUF pcas pd3 pd3 sg13_hv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xmp4 pd4 pref VDD VDD sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u          ; 2 uA to the trim DAC
xmq4 IREFN_DAC pcas pd4 pd4 sg13_hv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* TEST SINK
* No cascode here: T sits near 1.0 V at the low rail, under a cascode's compliance. The current is
* steered to VDD when idle so the mirror stays saturated and the edge into T is clean.
xmt nt nref VSS VSS sg13_hv_nmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u                 ; 2.5 uA, a quarter of IBIAS
xst1 T INJ_EN nt VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; only n+ on T
xst2 VDD INJ_ENB nt VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP HOLD
* MID is tied to VREF until the OTA's PMOS reference line has been up for about 1.3 us. The OTA
* itself comes up clean, but the trim DAC's cascode biases settle for about 4 us after VDD and
* lift MID by up to 60 mV meanwhile, which took OUT to 1.45 V at ss_cold without the hold.
* Holding MID at VREF rather than OUT at VSS keeps the buffer out of saturation, whose recovery
* overshot by 0.4 V. The hold watches the line itself, so a slow ramp is covered too, and it
* depends on VDD alone, so it never acts while VDDD is absent.
xwatchn line_down IREFP_OTA VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; on once the line sits a PMOS Vsg under VDD
xwatchp line_down VSS VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; about 0.5 uA load
xemptyn hold_top line_down VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; empties the delay at once while the line is down
xchargep hold_res line_down VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; charges the delay once it is up
xdelay1 hold_res hold_mid1 VSS rhigh w=0.5u l=92u                                                   ; 4 x 272 kOhm, about 1.3 us with the MIM
xdelay2 hold_mid1 hold_mid2 VSS rhigh w=0.5u l=92u                                                  ; as xdelay1
xdelay3 hold_mid2 hold_mid3 VSS rhigh w=0.5u l=92u                                                  ; as xdelay1
xdelay4 hold_mid3 hold_top VSS rhigh w=0.5u l=92u                                                   ; as xdelay1
xholdc hold_top VSS cap_cmim w=28u l=28u                                                            ; 1.18 pF
xwaitn waiting hold_top VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; long to limit crowbar on the slow edge
xwaitp waiting hold_top VDD VDD sg13_hv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; as xwaitn
xwaitbn waitingb waiting VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; sharpens the slow edge
xwaitbp waitingb waiting VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 2x n for hole mobility

* CLAMP
* The clamp gate is filled at once and emptied through about 1.3 us, so MID leaves VREF slowly
* and, with VDDD up and VDD ramped in 1 us, the loops follow without overshoot. An abrupt
* release overshot to 1.44 V at ss_cold.
xcfill clamp_gate waitingb VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; fills the gate as soon as the hold starts
xclampr1 clamp_gate clamp_mid1 VSS rhigh w=0.5u l=92u                                               ; 4 x 272 kOhm, about 1.3 us with the MIM
xclampr2 clamp_mid1 clamp_mid2 VSS rhigh w=0.5u l=92u                                               ; as xclampr1
xclampr3 clamp_mid2 clamp_mid3 VSS rhigh w=0.5u l=92u                                               ; as xclampr1
xclampr4 clamp_mid3 clamp_bottom VSS rhigh w=0.5u l=92u                                             ; as xclampr1
xcdrain clamp_bottom waitingb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; empties the gate once the hold ends
xclampc clamp_gate VSS cap_cmim w=28u l=28u                                                         ; 1.18 pF
xclamp MID clamp_gate VREF VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=3.4p ad=3.04p ps=21.7u pd=17.52u    ; takes MN's surge of about 0.5 mA with MID within 70 mV of VREF

.ends kisrail_bias
