transmission gate on-resistance against signal voltage
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.param vdd=1.2 vcm=0.6
.param wsw=60u nfingers=3 pfingers=5 vsig=0.6

* SUPPLY AND GATE DRIVE
Vdd vdd 0 {vdd}
Rgate vdd gate 50
Rgateb gateb 0 50

* SWITCH UNDER TEST
* At ss_cold the finger width moves the thresholds by tens of mV, so the NMOS uses few wide fingers and the PMOS fingers stay at 12 um or below.
XMn a gate b 0 sg13_lv_nmos w={wsw} l=0.13u ng={nfingers} as={0.3e-6*wsw} ad={0.3e-6*wsw} ps={wsw+0.6e-6*nfingers} pd={wsw+0.6e-6*nfingers} $ 20 um fingers, a narrower NMOS finger has a higher threshold
XMp a gateb b vdd sg13_lv_pmos w={wsw} l=0.13u ng={pfingers} as={0.3e-6*wsw} ad={0.3e-6*wsw} ps={wsw+0.6e-6*pfingers} pd={wsw+0.6e-6*pfingers} $ 12 um fingers, a wider PMOS finger has a higher threshold

* The signal source sets node a, and 1 mV across the gate gives its resistance from the current.
Vsig a 0 {vsig}
Vdrop b a 1m

.control
set num_threads=1
dc Vsig 0.1 1.0 0.01
let ron_kohm = 1e-3/abs(i(Vdrop))/1000
meas dc ron_max_kohm max ron_kohm
meas dc ron_0p3_kohm find ron_kohm at=0.3
meas dc ron_0p54_kohm find ron_kohm at=0.54
meas dc ron_0p6_kohm find ron_kohm at=0.6
meas dc ron_0p66_kohm find ron_kohm at=0.66
meas dc ron_0p1_kohm find ron_kohm at=0.1
meas dc ron_1p0_kohm find ron_kohm at=1.0
let tau_ns = (0.5 + ron_max_kohm) * 1
print tau_ns
print v(a) ron_kohm
.endc
.end
