.include kisrail_ana.spice
.include ../build/rtl/kisrail_ctrl.spice

.subckt kisrail VDD VDDD VSS INP INN VREF IBIAS OUT CLK RST_N TM1 TM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xana VDD VDDD VSS INP INN VREF IBIAS OUT por_n sel_sense sel_short sel_inject inj_en TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kisrail_ana
xctrl VDDD VSS CLK RST_N por_n TM1 TM0 sel_sense sel_short sel_inject inj_en kisrail_ctrl
.ends kisrail
