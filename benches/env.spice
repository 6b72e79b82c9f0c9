.include sources.spice
.param held=0
.include dut.spice
