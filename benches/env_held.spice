.include sources.spice
.param held=1
.include dut.spice
