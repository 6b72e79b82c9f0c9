Kisrail trim DAC steps read at its output port

* SUPPLY
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source VDD 1

* BIAS CURRENTS
* The bias block sinks IREFP and sources IREFN through cascoded mirrors of about 1 GOhm.
iref_p IREFP 0 dc 2u
rref_p IREFP 0 1g
cref_p IREFP 0 1p
iref_n VDD IREFN dc 2u
rref_n VDD IREFN 1g
cref_n VDD IREFN 1p

* TRIM BITS
* The level shifters drive each bit and its complement to VDD or VSS through an output
* inverter of a few kOhm. The code is one source so a .dc sweep steps every bit.
.param trim=16
vcode code 0 dc {trim}
bt4 t4_drive 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3_drive 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2_drive 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1_drive 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0_drive 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bt4b t4b_drive 0 v = {vdd} - v(t4_drive)
bt3b t3b_drive 0 v = {vdd} - v(t3_drive)
bt2b t2b_drive 0 v = {vdd} - v(t2_drive)
bt1b t1b_drive 0 v = {vdd} - v(t1_drive)
bt0b t0b_drive 0 v = {vdd} - v(t0_drive)
rt4 t4_drive T4 2k
rt3 t3_drive T3 2k
rt2 t2_drive T2 2k
rt1 t1_drive T1 2k
rt0 t0_drive T0 2k
rt4b t4b_drive T4B 2k
rt3b t3b_drive T3B 2k
rt2b t2b_drive T2B 2k
rt1b t1b_drive T1B 2k
rt0b t0b_drive T0B 2k

* MID LOAD
* In the channel MID is Rout returned to VREF, and the loop puts it 5 Vs above VREF. The
* return vmid_return is stepped over MID's range: 0.3 V (zero current), 0.4 V and 0.55 V
* (full scale). The 10 kOhm of Rout moves OUT by 20 mV at the code ends, as in the channel.
.param vmid=0.4
vmid_return mid_source 0 dc {vmid}
rmid_source mid_source mid_return 100
rout mid_return mid_load 10k
vport OUT mid_load dc 0

xdut VDD 0 OUT T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B IREFP IREFN kisrail_dac

* The port current is the DAC's source less its sink, positive out of OUT. Each step should be
* one unit of 125 nA. Every sweep starts from a fresh operating point at code 0, because a
* start from the last sweep's code 31 needed the transient fallback at ff_cold.
.control
let step_low = vector(3)
let step_high = vector(3)
let step_worst = vector(3)
let balance = vector(3)
let point = 0
foreach level 0.3 0.4 0.55
  alterparam vmid = $level
  reset
  dc vcode 0 31 1
  let port_na = i(vport) * 1e9
  let steps = port_na[1,31] - port_na[0,30]
  let step_low[point] = vecmin(steps)
  let step_high[point] = vecmax(steps)
  let step_worst[point] = vecmax(abs(steps - 125))
  let balance[point] = port_na[16]
  let point = point + 1
end
let step_min_na = vecmin(step_low)
let step_max_na = vecmax(step_high)
let step_error_na = vecmax(step_worst)
let balance_na = balance[1]
let balance_low_na = balance[0]
let balance_high_na = balance[2]
print step_min_na step_max_na step_error_na balance_na balance_low_na balance_high_na
let code0_ua = dc2.port_na[0] / 1e3
let code31_ua = dc2.port_na[31] / 1e3
let lsb_na = (dc2.port_na[31] - dc2.port_na[0]) / 31
print code0_ua code31_ua lsb_na

* SUPPLY CURRENT AT CODE 16
alterparam vmid = 0.4
reset
op
let idd_ua = -i(vsupply) * 1e6
print idd_ua
.endc
.end
