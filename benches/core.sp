Kisrail capacitance of node A on the core alone

* SUPPLY AND REFERENCE
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source VDD 1
vvref vref_source 0 dc 0.3
rvref vref_source VREF 100

* RAIL, SHUNT AND KELVIN TAPS
* The load puts 25 mV across the shunt, half of full scale.
vrail rail_source 0 dc {vrail}
rrail rail_source rail 5m
rshunt rail shunt_lo 10m
iload shunt_lo 0 dc 2.5
rkelvinp rail INP 0.5
rkelvinn shunt_lo INN 0.5

* SENSE SWITCH
* A copy of the closed sense switch of the reference selector, gate at VDD, so REFIN sees
* the channel's Rsw at each corner.
xswsense REFSW VDD INN 0 sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* BIAS CURRENTS
* The bias block sinks the PMOS references and sources the NMOS ones.
iota_p IREFP_OTA 0 dc 5u
iota_n VDD IREFN_OTA dc 5u
iped_p IREFP_PED 0 dc 3u
iped_n VDD IREFN_PED dc 3u

* MID LOAD
* Buffer input (Cgg 44 fF) and trim DAC output (sink and 31 switch drains), with wiring.
cmid MID 0 0.2p

* CORE
* T sees only Rtest in sense mode, since the inject switch and the test sink are off.
xdut VDD 0 INP REFSW T MID VREF IREFP_OTA IREFN_OTA IREFP_PED IREFN_PED kisrail_core

* PROBES
* MN's gate is held for AC by chold so the loop does not enter the reading. The known-answer
* test adds cextra_a at A or cextra_refin at REFIN; both are zero in the row.
.param cextra_a=0 cextra_refin=0
iproba 0 xdut.a dc 0 ac 1
iprobr 0 xdut.refin dc 0 ac 0
chold xdut.g 0 1
cextraa xdut.a 0 {cextra_a + 1e-18}
cextrar xdut.refin 0 {cextra_refin + 1e-18}

* Each admittance is G + jwC, so C = Im(Y) / w and the node's time constant is C / G.
.control
ac lin 1 1meg 1meg
let admittance = 1 / v(xdut.a)
let cin_pf = imag(admittance) / (2 * pi * 1meg) * 1e12
let rin_kohm = 1 / real(admittance) / 1e3
let tau_a_ns = imag(admittance) / (2 * pi * 1meg) / real(admittance) * 1e9
print cin_pf rin_kohm tau_a_ns

alter @iproba[acmag] = 0
alter @iprobr[acmag] = 1
ac lin 1 1meg 1meg
let admittance = 1 / v(xdut.refin)
let c_refin_pf = imag(admittance) / (2 * pi * 1meg) * 1e12
let rref_sw_kohm = 1 / real(admittance) / 1e3
let tau_refin_ns = imag(admittance) / (2 * pi * 1meg) / real(admittance) * 1e9
let tau_error_ns = ac1.tau_a_ns - tau_refin_ns
print c_refin_pf rref_sw_kohm tau_refin_ns tau_error_ns
.endc
.end
