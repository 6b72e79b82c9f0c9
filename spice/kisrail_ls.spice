.subckt kisrail_ls VDD VDDD VSS IN FORCE0 FORCE1 OUT OUTB

* INPUT INVERTER AT VDDD
xinvn inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 ; minimum, drives one latch gate only
xinvp inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 2x n for hole mobility

* FORCE DECODE
xnorp1 nor_mid FORCE0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; stacked pair, speed not critical
xnorp2 enable FORCE1 nor_mid VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; as xnorp1
xnorn1 enable FORCE0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; only loads the foot gate
xnorn2 enable FORCE1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; as xnorn1

* LATCH
* The input pair sits on a shared foot that is opened while either force is asserted, so a
* force never fights IN and the latch draws no current in any static state.
xinl left IN foot VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u            ; 1.08 V gate must beat pull-up at sf
xinr right inb foot VSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u          ; as xinl
xfoot foot enable VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        ; full VDD gate, small drop under the pair
xpul left right VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; weak on purpose, sets the ratio
xpur right left VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; as xpul
xfrc0 right FORCE0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; VDD gate, easily beats weak pull-up
xfrc1 left FORCE1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; as xfrc0

* OUTPUT BUFFERS
xoutn OUT left VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; 50 fF in well under 1 ns
xoutp OUT left VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u           ; 2x n for hole mobility
xoutbn OUTB right VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; as xoutn
xoutbp OUTB right VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        ; as xoutp
.ends kisrail_ls
