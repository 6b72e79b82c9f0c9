Kisrail buffer alone, gain at DC
* The input comes through 10 kOhm as MID does through Rout, the bias currents are those that the
* bias block gives, and OUT carries the ADC input. The gain is taken about the VREF pin, which
* rises with the divider current through the 100 Ohm source.

* SOURCES
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source VDD 1
vvref vref_source 0 dc 0.3
rvref vref_source VREF 100
iirefp IREFP 0 dc 5u
iirefn VDD IREFN dc 5u
vin in_source 0 dc 0.35
rin in_source IN 10k
cadc OUT 0 2p
vclamp CLAMP 0 dc 0

xdut VDD 0 IN VREF OUT IREFP IREFN CLAMP kisrail_buf

* Input points at 0.05 V and 0.2 V above VREF, OUT near 0.5 V and 1.1 V.
.control
save v(in) v(out) v(vref)
dc vin 0.35 0.5 0.15
let input = v(in) - v(vref)
let output = v(out) - v(vref)
let gain_vv = (output[1] - output[0]) / (input[1] - input[0])
let points = length(input)
print gain_vv points
.endc
.end
