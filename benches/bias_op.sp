Bias block supply current at full speed and in slow mode
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/bias.spice
.param slowv=0
Vdd vdd 0 1.2
Ven enable 0 1.2
Vsl slow 0 {slowv}
Vbs vbs 0 1.2
* 10 uA in through a bench PMOS mirror, as in the loop bench
Iref mref 0 10u
XMref mref mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibm mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vbm ibm ibias 0
Xb vdd 0 ibias enable slow vbp vbpc vbnc vbn vcmi bias
.options rshunt=1e10
.control
op
print -i(Vdd) i(Vbm) v(vbn) v(vbnc) v(vbp)
alterparam slowv=1.2
reset
op
print -i(Vdd) i(Vbm) v(vbn) v(vbnc) v(vbp)
.endc
.end
