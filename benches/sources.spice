* Bench sources of the channel. Each bench adds its own stimulus sources:
*   vcm  rail_stim rail_source   rail stimulus, in series with the rail
*   vps  vdd_stim vdd_source     VDD stimulus
*   vpsd vddd_stim vddd_source   VDDD stimulus
*   iload shunt_lo 0             load current, 0 to 5 A
*   vclk, vrst, vtm1, vtm0       logic drivers into clk_drive, rst_drive, tm1_drive, tm0_drive
* The trim code is the source vcode here, set by .param trim or by alter.

.param trim=16
.param hot=0

* RAIL AND SHUNT
vrail rail_source 0 dc {vrail}
rrail rail_stim rail 5m
rshunt rail shunt_lo 10m
rkelvinp rail INP 0.5
rkelvinn shunt_lo INN 0.5

* REFERENCE AND BIAS
vvref vref_source 0 dc 0.3
rvref vref_source VREF 100
ibias VDD IBIAS dc 10u
ribias VDD IBIAS 10meg
cibias VDD IBIAS 1p

* SUPPLIES
vsupply vdd_source 0 dc {vdd}
rsupply vdd_stim VDD 1
vsupplyd vddd_source 0 dc {vddd}
rsupplyd vddd_stim VDDD 1

* ADC INPUT
cadc OUT 0 2p

* LOGIC PINS
rclk clk_drive CLK 200
rrst rst_drive RST_N 200
rtm1 tm1_drive TM1 200
rtm0 tm0_drive TM0 200

* TRIM PINS
* The code is one source, so a .dc sweep can step it, and each pin driver decodes its bit.
vcode code 0 dc {trim}
btrim4 trim4_drive 0 v = {vddd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
btrim3 trim3_drive 0 v = {vddd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim2 trim2_drive 0 v = {vddd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim1 trim1_drive 0 v = {vddd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim0 trim0_drive 0 v = {vddd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rtrim4 trim4_drive TRIM4 200
rtrim3 trim3_drive TRIM3 200
rtrim2 trim2_drive TRIM2 200
rtrim1 trim1_drive TRIM1 200
rtrim0 trim0_drive TRIM0 200
