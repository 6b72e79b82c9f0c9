.subckt kisrail_ota VDD VSS PLUS MINUS OUT IREFP IREFN

* PMOS REFERENCE
xrefp  prefmid IREFP VDD VDD sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u      ; low Vov unit, tail headroom
xrefpc IREFP vp2 prefmid VDD sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u      ; same density as tail cascode

* NMOS REFERENCE
xrefn  nrefmid IREFN VSS VSS sg13_hv_nmos w=9u l=13.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u       ; Vov 0.4, large area for sink matching
xrefnc IREFN vn2 nrefmid VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; same density as fold cascodes

* CASCODE BIAS
* The generators are not cascoded. With cascodes gated from each other, vn2 and vp2 held
* one another off and the OTA stayed dead after VDD rose.
xgennsrc  vn2 IREFP VDD VDD sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    ; 5 uA unit
xgenn     vn2 vn2 VSS VSS sg13_hv_nmos w=1.2u l=6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u       ; narrow diode puts the fold nodes near 0.5 V

xgenpsink  vp2 IREFN VSS VSS sg13_hv_nmos w=9u l=13.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u     ; 5 uA unit
xgenp      vp2 vp2 VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; tail and reference get 0.3 to 0.4 V

xgencsink  vpc IREFN VSS VSS sg13_hv_nmos w=9u l=13.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u     ; 5 uA unit
xgenc      vpc vpc VDD VDD sg13_hv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; load mirror gets about 0.6 V

* TAIL
xtail  tailmid IREFP VDD VDD sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u   ; 4 units, 20 uA
xtailc tail vp2 tailmid VDD sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u    ; 4 units, same density as xrefpc

* INPUT PAIR
* The wells sit at VDD so that the gate capacitance does not follow the tail.
xinp foldp PLUS tail VDD sg13_hv_pmos w=144u l=1.4u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u  ; 200 um2 for offset, weak inversion, L past the dL spread
xinm foldm MINUS tail VDD sg13_hv_pmos w=144u l=1.4u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u ; matches xinp
xpairdummy1 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end
xpairdummy2 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end
xpairdummy3 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end
xpairdummy4 VDD VDD VDD VDD sg13_hv_pmos w=9u l=1.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; dummy finger, pair row end

* FOLDING SINKS
xsinkp foldp IREFN VSS VSS sg13_hv_nmos w=27u l=13.5u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u       ; 3 units, 15 uA
xsinkm foldm IREFN VSS VSS sg13_hv_nmos w=27u l=13.5u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u       ; 3 units, 15 uA

* FOLDED CASCODES
xcascp mirror vn2 foldp VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; 5 uA, weak inversion
xcascm OUT vn2 foldm VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u          ; matches xcascp

* LOAD MIRROR
xloadp  loadpmid mirror VDD VDD sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; Vov 0.5 keeps its offset share small
xloadm  loadmmid mirror VDD VDD sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; matches xloadp
xloadpc mirror vpc loadpmid VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; weak inversion cascode
xloadmc OUT vpc loadmmid VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; matches xloadpc

.ends kisrail_ota
