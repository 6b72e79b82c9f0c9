.include sources.spice
.include dut.spice
xdut VDD VDDD 0 INP INN VREF IBIAS OUT CLK RST_N TM1 TM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kisrail
