.include kisrail_ota.spice

.subckt kisrail_core VDD VSS INP REFSW T MID VREF IREFP_OTA IREFN_OTA IREFP_PED IREFN_PED

* LOOP AMPLIFIER
xota VDD VSS A REFIN G IREFP_OTA IREFN_OTA kisrail_ota

* PASS DEVICE
xmn A G MID VSS sg13_hv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u    ; Vdsat under 0.2 V at 28 uA, ss 110 C; inner drains on A

* LOOP COMPENSATION
xccomp G VSS cap_cmim w=18u l=18u                 ; 0.49 pF, crossover 3 to 8.5 MHz at tt

* RESISTOR ARRAY
* Each resistor is a string of 1 kOhm rppd units, so the ratios track. Dummies end every row.
* The rows of Rin, Rref and Rtest sit over an n-well tied to INP, so their bodies follow the rail.
* With the body at VSS the poly model ran above its vmax at a 1.32 V rail, and ngspice lost the
* input nodes at switch edges and in some operating points.
xdummy1 INP INP INP rppd w=2u l=7.5u        ; dummy, row end
xrin1 INP rin1 INP rppd w=2u l=7.5u         ; unit
xrin2 rin1 A INP rppd w=2u l=7.5u           ; unit
xrref1 REFSW rref1 INP rppd w=2u l=7.5u     ; unit
xrref2 rref1 REFIN INP rppd w=2u l=7.5u     ; unit
xdummy2 INP INP INP rppd w=2u l=7.5u        ; dummy, row end

xdummy3 VSS VSS VSS rppd w=2u l=7.5u        ; dummy, row end
xrout1 MID rout1 VSS rppd w=2u l=7.5u       ; unit
xrout2 rout1 rout2 VSS rppd w=2u l=7.5u     ; unit
xrout3 rout2 rout3 VSS rppd w=2u l=7.5u     ; unit
xrout4 rout3 rout4 VSS rppd w=2u l=7.5u     ; unit
xrout5 rout4 rout5 VSS rppd w=2u l=7.5u     ; unit
xdummy7 VSS VSS VSS rppd w=2u l=7.5u        ; dummy, row end
xdummy8 VSS VSS VSS rppd w=2u l=7.5u        ; dummy, row end
xrout6 rout5 rout6 VSS rppd w=2u l=7.5u     ; unit
xrout7 rout6 rout7 VSS rppd w=2u l=7.5u     ; unit
xrout8 rout7 rout8 VSS rppd w=2u l=7.5u     ; unit
xrout9 rout8 rout9 VSS rppd w=2u l=7.5u     ; unit
xrout10 rout9 VREF VSS rppd w=2u l=7.5u     ; unit
xdummy4 VSS VSS VSS rppd w=2u l=7.5u        ; dummy, row end

xdummy5 INP INP INP rppd w=2u l=7.5u        ; dummy, row end
xrtest1 INP rtest1 INP rppd w=2u l=7.5u     ; unit
xrtest2 rtest1 rtest2 INP rppd w=2u l=7.5u  ; unit
xrtest3 rtest2 rtest3 INP rppd w=2u l=7.5u  ; unit
xrtest4 rtest3 rtest4 INP rppd w=2u l=7.5u  ; unit
xrtest5 rtest4 rtest5 INP rppd w=2u l=7.5u  ; unit
xdummy9 INP INP INP rppd w=2u l=7.5u        ; dummy, row end
xdummy10 INP INP INP rppd w=2u l=7.5u       ; dummy, row end
xrtest6 rtest5 rtest6 INP rppd w=2u l=7.5u  ; unit
xrtest7 rtest6 rtest7 INP rppd w=2u l=7.5u  ; unit
xrtest8 rtest7 rtest8 INP rppd w=2u l=7.5u  ; unit
xrtest9 rtest8 rtest9 INP rppd w=2u l=7.5u  ; unit
xrtest10 rtest9 T INP rppd w=2u l=7.5u      ; unit
xdummy6 INP INP INP rppd w=2u l=7.5u        ; dummy, row end
xdummy11 INP INP INP rppd w=2u l=7.5u       ; dummy row, lower well edge
xdummy12 INP INP INP rppd w=2u l=7.5u       ; dummy row, lower well edge
xdummy13 INP INP INP rppd w=2u l=7.5u       ; dummy row, lower well edge
xdummy14 INP INP INP rppd w=2u l=7.5u       ; dummy row, lower well edge
xdummy15 INP INP INP rppd w=2u l=7.5u       ; dummy row, lower well edge
xdummy16 INP INP INP rppd w=2u l=7.5u       ; dummy row, lower well edge
xdummy17 INP INP INP rppd w=2u l=7.5u       ; dummy row, lower well edge
xdummy18 INP INP INP rppd w=2u l=7.5u       ; dummy row, upper well edge
xdummy19 INP INP INP rppd w=2u l=7.5u       ; dummy row, upper well edge
xdummy20 INP INP INP rppd w=2u l=7.5u       ; dummy row, upper well edge
xdummy21 INP INP INP rppd w=2u l=7.5u       ; dummy row, upper well edge
xdummy22 INP INP INP rppd w=2u l=7.5u       ; dummy row, upper well edge
xdummy23 INP INP INP rppd w=2u l=7.5u       ; dummy row, upper well edge
xdummy24 INP INP INP rppd w=2u l=7.5u       ; dummy row, upper well edge

* PEDESTAL SOURCE
* The reference current drops 0.27 to 0.6 V across xpedrp, which biases the cascode gates below the mirror gate.
xpedrp pedpg IREFP_PED VSS rhigh w=0.5u l=44u                                                                   ; about 140 kOhm, sets xpedref1 drain
xpedref1 pedref1 pedpg VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u               ; low Vov, saturated at 0.25 V
xpedref2 pedpg IREFP_PED pedref1 VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u           ; weak inversion cascode, leaves 0.25 to 0.47 V on xpedref1
xpedsrc1 pedsrc1 pedpg VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u               ; copy of xpedref1, 3 uA
xpedsrc2 pedblk IREFP_PED pedsrc1 VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u          ; copy of xpedref2, small drain because pedblk loads A
* The inner diffusion goes on A to keep its junction small. With VDD off this device blocks the rail.
xpedblk pedblk pedblk A VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u                   ; wide for low Vgs at 1.3 V source

* PEDESTAL SINK
* The drop across xpedrn puts the reference drain near 0.3 V (0.27 to 0.47 V over the locked corners),
* inside the MID range. The sink itself is not cascoded because MID can fall to 0.28 V.
xpedrn IREFN_PED nedg VSS rhigh w=0.5u l=48u                                                                    ; about 155 kOhm, sets nedref
xpedsnkrefc nedg IREFN_PED nedref VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u          ; reference cascode, weak inversion
xpedsnkref nedref nedg VSS VSS sg13_hv_nmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u           ; matches xpedsnk
xpedsnk MID nedg VSS VSS sg13_hv_nmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                 ; weak inversion for Vdsat under 0.15 V, long for output resistance

.ends kisrail_core
