.include amp.spice

.subckt top VDD VSS INP IN OUT BODY
* AMPLIFIER
xamp VDD VSS IN mid amp
xr1 mid OUT BODY rppd w=2u l=7.5u     ; unit
xr2 INP mid INP rppd w=2u l=7.5u
xdummy INP INP INP rppd w=2u l=7.5u
xc OUT VSS cap_cmim w=18u l=18u
xwire mid VSS cparasitic c=10f
.ends top
