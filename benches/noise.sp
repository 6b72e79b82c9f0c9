Kisrail input noise from 1 kHz to 1 MHz
.include env_held.spice

* STIMULUS
vcm rail_stim rail_source dc 0
vps vdd_stim vdd_source dc 0
vpsd vddd_stim vddd_source dc 0
iload shunt_lo 0 dc 2.5 ac 1
vclk clk_drive 0 dc 0
vrst rst_drive 0 dc 0
vtm1 tm1_drive 0 dc 0
vtm0 tm0_drive 0 dc 0

* The input is the load current, so the input-referred noise is taken through the 10 mOhm shunt.
.control
noise v(out) iload dec 20 1k 1meg
setplot noise2
let noise_uvrms = inoise_total * 10m * 1e6
let output_uvrms = onoise_total * 1e6
print noise_uvrms output_uvrms
.endc
.end
