* CHANNEL
* Benches in which the controller sits in reset throughout include env_held.spice, which
* places kisrail_held. Its outputs are held at the reset state through resistors, as a cell's
* output would hold them, and the channel loads and solves in about half the time.
.include ../spice/kisrail.spice
.include nodeset.spice
.subckt kisrail_held VDD VDDD VSS INP INN VREF IBIAS OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xana VDD VDDD VSS INP INN VREF IBIAS OUT por_n sel_sense sel_short sel_inject inj_en TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kisrail_ana
rsense VDDD sel_sense 2k
rshort sel_short VSS 2k
rinject sel_inject VSS 2k
rinj_en inj_en VSS 2k
.ends kisrail_held
