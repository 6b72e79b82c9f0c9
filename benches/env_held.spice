.include sources.spice
.include dut.spice
xdut VDD VDDD 0 INP INN VREF IBIAS OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kisrail_held
