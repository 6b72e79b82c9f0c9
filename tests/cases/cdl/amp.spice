.subckt amp VDD VSS IN OUT
xin OUT IN VSS VSS sg13_hv_nmos w=4u l=1u ng=2
+ as=1p ad=1p ps=6u pd=6u                       ; continued
xload OUT OUT VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=4u pd=4u
.ends amp
