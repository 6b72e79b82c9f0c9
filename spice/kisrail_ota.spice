.subckt kisrail_ota VDD VSS PLUS MINUS OUT IREFP IREFN

* PMOS REFERENCE
* The cascode gate is the line itself and the mirror gate sits one resistor drop above it, so the
* reference needs nothing but its own sink. A cascode gated from the NMOS side let the line collapse
* while VDD rose, and G ran to 1.7 V when the bias arrived.
xrefp  prefmid prefg VDD VDD sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u       ; low Vov unit, tail headroom
xrefpc prefg IREFP prefmid VDD sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u     ; same density as tail cascode
xrefpr prefg IREFP VDD rhigh w=0.5u l=22u                                                             ; about 70 kOhm, leaves 0.21 to 0.35 V on xrefp and xtail

* NMOS REFERENCE
xrefn  nrefmid IREFN VSS VSS sg13_hv_nmos w=6u l=13.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; one sink unit, Vov 0.4
xrefnc IREFN vn2 nrefmid VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u         ; same density as fold cascodes

* CASCODE BIAS
* The generators are not cascoded. With cascodes gated from each other, vn2 and vp2 held
* one another off and the OTA stayed dead after VDD rose.
xgennsrc  vn2 prefg VDD VDD sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u      ; 5 uA unit
xgenn     vn2 vn2 VSS VSS sg13_hv_nmos w=1.2u l=7u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u        ; narrow diode puts the fold nodes near 0.55 V

xgencsink vpc IREFN VSS VSS sg13_hv_nmos w=6u l=13.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     ; one sink unit, 5 uA
xgenc     vpc vpc VDD VDD sg13_hv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; load mirror gets about 0.6 V

* TAIL
xtail  tailmid prefg VDD VDD sg13_hv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u    ; 8 units, 40 uA for the pair's noise
xtailc tail IREFP tailmid VDD sg13_hv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u   ; 8 units, same density as xrefpc

* INPUT PAIR
* The wells sit at VDD so that the gate capacitance does not follow the tail.
xinp foldp PLUS tail VDD sg13_hv_pmos w=144u l=1.4u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u  ; 200 um2 for offset, L past the dL spread
xinm foldm MINUS tail VDD sg13_hv_pmos w=144u l=1.4u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u ; matches xinp
xpairdummy1 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end
xpairdummy2 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end
xpairdummy3 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end
xpairdummy4 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end

* FOLDING SINKS
* A Vov near 0.4 V keeps their noise and offset share small, and the fold nodes leave them 0.13 V or more.
xsinkp foldp IREFN VSS VSS sg13_hv_nmos w=30u l=13.5u ng=5 as=10.2p ad=10.2p ps=63.4u pd=63.4u       ; 5 units, 25 uA
xsinkm foldm IREFN VSS VSS sg13_hv_nmos w=30u l=13.5u ng=5 as=10.2p ad=10.2p ps=63.4u pd=63.4u       ; 5 units, 25 uA

* FOLDED CASCODES
xcascp mirror vn2 foldp VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; 5 uA, weak inversion
xcascm OUT vn2 foldm VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u          ; matches xcascp

* LOAD MIRROR
xloadp  loadpmid mirror VDD VDD sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; Vov 0.5 keeps its offset share small
xloadm  loadmmid mirror VDD VDD sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; matches xloadp
xloadpc mirror vpc loadpmid VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; weak inversion cascode
xloadmc OUT vpc loadmmid VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; matches xloadpc

.ends kisrail_ota
