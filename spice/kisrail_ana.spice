.subckt kisrail_ana VDD VDDD VSS INP INN VREF IBIAS OUT POR_N SEL_SENSE SEL_SHORT SEL_INJECT INJ_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* SIGNAL PATH
xcore VDD VSS INP REFSW T MID VREF irefp_ota irefn_ota irefp_ped irefn_ped kisrail_core
xbuf VDD VSS MID VREF OUT irefp_buf irefn_buf kisrail_buf
xdac VDD VSS MID dac0 dac0b dac1 dac1b dac2 dac2b dac3 dac3b dac4 dac4b irefp_dac irefn_dac kisrail_dac
xrefsel VDD VSS INP INN T REFSW sense senseb short shortb inject injectb kisrail_refsel

* BIAS
xbias VDD VSS IBIAS inj_on inj_onb T MID VREF irefp_ota irefp_ped irefp_buf irefp_dac irefn_ota irefn_ped irefn_buf irefn_dac kisrail_bias

* VDDD DETECTOR
xpok VDD VDDD VSS force POR_N kisrail_pok

* LEVEL SHIFTERS
* Without VDDD the detector forces sense mode, the test current off and trim code 16.
xls_sense VDD VDDD VSS SEL_SENSE VSS force sense senseb kisrail_ls
xls_short VDD VDDD VSS SEL_SHORT force VSS short shortb kisrail_ls
xls_inject VDD VDDD VSS SEL_INJECT force VSS inject injectb kisrail_ls
xls_inj_en VDD VDDD VSS INJ_EN force VSS inj_on inj_onb kisrail_ls
xls_trim4 VDD VDDD VSS TRIM4 VSS force dac4 dac4b kisrail_ls
xls_trim3 VDD VDDD VSS TRIM3 force VSS dac3 dac3b kisrail_ls
xls_trim2 VDD VDDD VSS TRIM2 force VSS dac2 dac2b kisrail_ls
xls_trim1 VDD VDDD VSS TRIM1 force VSS dac1 dac1b kisrail_ls
xls_trim0 VDD VDDD VSS TRIM0 force VSS dac0 dac0b kisrail_ls

.ends kisrail_ana
