.subckt kisrail_pok VDD VDDD VSS FORCE POR_N

* DETECTOR
* No hysteresis: the release delay already filters a VDDD that hovers at the trip point, and a
* hysteresis latch here made the operating point fail to converge in some mismatch samples.
xload sense VSS VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; about 0.5 uA load, drawn while VDDD is valid
xdet sense VDDD VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; W/L sets the trip near 0.7 to 0.9 V

* VDD LEVEL CHECK
* The delay may start only once VDD exceeds VDDD by a PMOS threshold (about 2 V). The sink is
* gated by VDDD, so vdd_ok is held low from the start of a slow VDD ramp, and a ratiometric RC
* alone would let FORCE go while VDD is still too low to drive POR_N.
xok vdd_ok VDDD VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; trips at VDDD + |Vtp|, beats the sink
xsink vdd_ok VDDD VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; about 0.3 uA, drawn only when VDDD is up

* DETECTOR BUFFERS
xvalidn valid sense VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; minimum, light load
xvalidp valid sense VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u        ; 2x n for hole mobility
xinvalidn1 invalid valid nand_mid VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; stacked pair, 2x minimum
xinvalidn2 nand_mid vdd_ok VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u       ; as xinvalidn1
xinvalidp1 invalid valid VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; drives two gates only
xinvalidp2 invalid vdd_ok VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u        ; as xinvalidp1

* RELEASE DELAY
* The delay node rests at VSS while VDDD is valid and is filled to VDD at once when VDDD drops.
* It rested at VDD before, and the operating point then often failed to converge: the solver's
* gmin pulls a 1 MOhm node low, which held FORCE until late and made the shifters flip at the end.
xreadyn ready invalid VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; drives two gates only
xreadyp ready invalid VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; 2x n for hole mobility
xdrain top ready VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; on resistance negligible next to 1 MOhm
xres1 top res1 VSS rhigh w=0.5u l=92u                                                                ; 4 x 272 kOhm, RC about 1.3 us at typ
xres2 res1 res2 VSS rhigh w=0.5u l=92u                                                               ; as xres1
xres3 res2 res3 VSS rhigh w=0.5u l=92u                                                               ; as xres1
xres4 res3 delay VSS rhigh w=0.5u l=92u                                                              ; as xres1
xcap delay VSS cap_cmim w=28u l=28u                                                                  ; 1.18 pF, sets the 0.6 to 1.3 us delay with R
xfill delay ready VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; fills 1.2 pF in tens of ns

* OUTPUT BUFFERS
xlaten late delay VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; long to limit crowbar on the slow edge
xlatep late delay VDD VDD sg13_hv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u             ; as xlaten, trip near VDD/2
xholdn hold late VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; sharpens the slow edge
xholdp hold late VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; 2x n for hole mobility
xfirstn first hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; keeps FORCE equal to delay
xfirstp first hold VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; 2x n for hole mobility
xforcen FORCE first VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; force pins of nine shifters, about 100 fF
xforcep FORCE first VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       ; as xforcen

* RESET OUTPUT AT VDDD
* The pull-up is a PMOS from VDDD with its well on VDDD, so POR_N never rises above VDDD.
xporn POR_N FORCE VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; few fF load, full VDD gate
xporp POR_N FORCE VDDD VDDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; only 1.08 V of gate drive at worst
.ends kisrail_pok
