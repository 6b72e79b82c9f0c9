.subckt kisrail_ana VDD VDDD VSS INP INN VREF IBIAS OUT POR_N SEL_SENSE SEL_SHORT SEL_INJECT INJ_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* SIGNAL PATH
xcore VDD VSS INP REFSW T MID VREF irefp_ota irefn_ota irefp_ped irefn_ped kisrail_core
xbuf VDD VSS MID VREF OUT irefp_buf irefn_buf VSS kisrail_buf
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

* WIRE ESTIMATES
* Routing between blocks from a floorplan sketch, until the macro is drawn: the core at the
* left edge beside INP and INN, the selector between them, the DAC and the buffer to the right
* of the core next to MID and OUT, the bias block below the DAC, and the shifters and the
* detector at the far right. Metal3 of 0.3 um gives 0.066 fF/um over field by the kit's
* extraction rules, taken as 0.08 fF/um for neighbours.
xw_refsw REFSW VSS cparasitic c=3.2f          ; 40 um, selector to the array
xw_t T VSS cparasitic c=23f                   ; 290 um, array to selector and test sink
xw_mid MID VSS cparasitic c=28f               ; 350 um, core to DAC, buffer and bias
xw_out OUT VSS cparasitic c=20f               ; 250 um, buffer to the pin
xw_inp INP VSS cparasitic c=5f                ; 60 um, pin to core and selector
xw_inn INN VSS cparasitic c=3f                ; 40 um, pin to selector
xw_vref VREF VSS cparasitic c=24f             ; 300 um, pin to Rout and the divider
xw_ibias IBIAS VSS cparasitic c=8f            ; 100 um, pin to bias
xw_irefp_ota irefp_ota VSS cparasitic c=16f   ; 200 um, bias to core
xw_irefn_ota irefn_ota VSS cparasitic c=16f   ; 200 um, bias to core
xw_irefp_ped irefp_ped VSS cparasitic c=16f   ; 200 um, bias to core
xw_irefn_ped irefn_ped VSS cparasitic c=16f   ; 200 um, bias to core
xw_irefp_buf irefp_buf VSS cparasitic c=12f   ; 150 um, bias to buffer
xw_irefn_buf irefn_buf VSS cparasitic c=12f   ; 150 um, bias to buffer
xw_irefp_dac irefp_dac VSS cparasitic c=5f    ; 60 um, bias to DAC
xw_irefn_dac irefn_dac VSS cparasitic c=5f    ; 60 um, bias to DAC
xw_sense sense VSS cparasitic c=36f           ; 450 um, shifters around the core to the selector
xw_senseb senseb VSS cparasitic c=36f         ; as sense
xw_short short VSS cparasitic c=36f           ; as sense
xw_shortb shortb VSS cparasitic c=36f         ; as sense
xw_inject inject VSS cparasitic c=36f         ; as sense
xw_injectb injectb VSS cparasitic c=36f       ; as sense
xw_inj_on inj_on VSS cparasitic c=10f         ; 120 um, shifter to test sink
xw_inj_onb inj_onb VSS cparasitic c=10f       ; as inj_on
xw_force force VSS cparasitic c=12f           ; 150 um, detector to the nine shifters
xw_dac0 dac0 VSS cparasitic c=12f             ; 150 um, shifters to DAC
xw_dac0b dac0b VSS cparasitic c=12f           ; as dac0
xw_dac1 dac1 VSS cparasitic c=12f             ; as dac0
xw_dac1b dac1b VSS cparasitic c=12f           ; as dac0
xw_dac2 dac2 VSS cparasitic c=12f             ; as dac0
xw_dac2b dac2b VSS cparasitic c=12f           ; as dac0
xw_dac3 dac3 VSS cparasitic c=12f             ; as dac0
xw_dac3b dac3b VSS cparasitic c=12f           ; as dac0
xw_dac4 dac4 VSS cparasitic c=12f             ; as dac0
xw_dac4b dac4b VSS cparasitic c=12f           ; as dac0

.ends kisrail_ana
