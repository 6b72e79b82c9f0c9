yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/kisrail_ctrl.sv
synth -top kisrail_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr build/rtl/kisrail_ctrl.v
write_json build/rtl/kisrail_ctrl.json
