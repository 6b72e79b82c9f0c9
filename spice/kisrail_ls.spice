.subckt kisrail_ls VDD VDDD VSS IN FORCE0 FORCE1 OUT OUTB

* INPUT INVERTER AT VDDD
xinvn inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 ; minimum, drives one latch gate only
xinvp inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 2x n for hole mobility

* LATCH
* The latch always follows IN, and a force acts only on the output gates. Forcing inside the
* latch made it flip part way along the solver's gmin and source steps, and the operating point
* then failed to converge in some mismatch samples.
xinl left IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u             ; 1.08 V gate must beat pull-up at sf
xinr right inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u           ; as xinl
xpul left right VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; weak on purpose, sets the ratio
xpur right left VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; as xpul

* FORCE INVERTERS
xforce0n force0b FORCE0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; one gate load
xforce0p force0b FORCE0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 2x n for hole mobility
xforce1n force1b FORCE1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; as xforce0n
xforce1p force1b FORCE1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; as xforce0p

* OUTPUT GATES
* OUT = not((left and not FORCE1) or FORCE0), OUTB = not((right and not FORCE0) or FORCE1)
xoutn1 OUT left outmid VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       ; stacked pair, 2x
xoutn2 outmid force1b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    ; as xoutn1
xoutn3 OUT FORCE0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; force, speed not critical
xoutp1 outtop left VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       ; 50 fF in well under 1 ns
xoutp2 outtop force1b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    ; as xoutp1
xoutp3 OUT FORCE0 outtop VDD sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     ; series, 2x
xoutbn1 OUTB right outbmid VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   ; as xoutn1
xoutbn2 outbmid force0b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xoutn1
xoutbn3 OUTB FORCE1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; as xoutn3
xoutbp1 outbtop right VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    ; as xoutp1
xoutbp2 outbtop force0b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xoutp1
xoutbp3 OUTB FORCE1 outbtop VDD sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xoutp3
.ends kisrail_ls
