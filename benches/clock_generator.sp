clock generator and comparator timing at 25.6 MHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/clock_generator.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice

.param vdd=1.2 vcm=0.6
.param fclk=25.6e6 dv=10u
.param per={1/fclk} t0={5n+2*per-2n} t1={5n+3*per-2n}

* SUPPLY
Vdd vdd 0 {vdd}
Vclkgen vdd vdd_clk 0
Vcomp vdd vdd_comp 0

* BIAS
* vcmi comes from the bias block, as in the circuit: 10 uA through a bench PMOS mirror, enabled, with slow high at
* 6.4 MHz. It loads the switch gates' channels below and sets the comparator's input common mode.
Vbs vbs 0 {vdd}
Iref mref 0 10u
XMref mref mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibias mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vbias_en bias_en 0 {vdd}
Vbias_slow bias_slow 0 {fclk < 10e6 ? vdd : 0}
Xbias vdd 0 ibias bias_en bias_slow vbp vbpc vbnc vbn cmi bias

* STIMULUS
Vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {per/2-200p} {per})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 30n 0 30.2n {vdd})
Ren en_src enable 50
* The input sign flips in the middle of every phi2, so every decision changes the latch.
* The adder's nodes sit at vcmi, so the input steps are sources in series from the bias block's vcmi.
Vinp inp_src cmi pulse({-dv/2} {dv/2} {5n+0.75*per} 100p 100p {per-100p} {2*per})
Vinn inn_src cmi pulse({dv/2} {-dv/2} {5n+0.75*per} 100p 100p {per-100p} {2*per})
Rinp inp_src inp 500
Rinn inn_src inn 500
XCinp inp 0 cap_cmim w=19.15u l=19.15u $ adder node, 0.55 pF
XCinn inn 0 cap_cmim w=19.15u l=19.15u $ adder node, 0.55 pF

* BLOCKS
Xcomp vdd_comp 0 inp inn strobe v vb comparator
Xclk vdd_clk 0 clk enable v vb p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db
+ e2 e2d e2db o2 o2d o2db chop chopb strobe fbp fbpb fbn fbnb clock_generator

* SWITCH GATE LOADS
* Each line drives one device per kind of switch on it, of the summed width, with source and drain at the voltage
* that kind of switch passes: vcmi for the summing-node and plate NMOS switches, vcm for transmission gates and
* the chopper's output gates, the references for the DAC switches.
Vlcmi lcmi cmi 0
Vlcm lcm 0 {vcm}
Vlrefp lrefp 0 {vcm+0.4}
Vlrefn lrefn 0 {vcm-0.4}
XLp1a lcmi p1 lcmi 0 sg13_lv_nmos w=60u l=0.13u ng=6 as=18p ad=18p ps=72u pd=72u $ integrator1 XSdp2, XSdn2, integrator2 XScp2, XScn2, XSdp1, XSdn1, ota1 and ota2 Xs1b, Xs2b
XLp1b lcm p1 lcm 0 sg13_lv_nmos w=24u l=0.13u ng=4 as=7.2p ad=7.2p ps=30u pd=30u $ adder XSxp1, XSxn1, ota1 and ota2 Xs1an, Xs2an
XLp1bp lcm p1b lcm vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=7.2p ad=7.2p ps=30u pd=30u $ adder XSxp1, XSxn1, ota1 and ota2 Xs1ap, Xs2ap
XLp2a lcmi p2 lcmi 0 sg13_lv_nmos w=68u l=0.13u ng=7 as=20.4p ad=20.4p ps=81.6u pd=81.6u $ integrator1 XSdp5, XSdn5, integrator2 XScp4, XScn4, XSdp2, XSdn2, adder XSqp, XSqn, ota1 and ota2 Xs3b, Xs4b
XLp2b lcm p2 lcm 0 sg13_lv_nmos w=30u l=0.13u ng=5 as=9p ad=9p ps=36u pd=36u $ adder XSxp2, XSxn2, ota1 and ota2 Xs3an, Xs4an
XLp2bp lcm p2b lcm vdd sg13_lv_pmos w=30u l=0.13u ng=5 as=9p ad=9p ps=36u pd=36u $ adder XSxp2, XSxn2, ota1 and ota2 Xs3ap, Xs4ap
XLp1d lcm p1d lcm 0 sg13_lv_nmos w=140u l=0.13u ng=7 as=42p ad=42p ps=168u pd=168u $ integrator1 XSdp1, XSdn1, integrator2 XScp1, XScn1
XLp1db lcm p1db lcm vdd sg13_lv_pmos w=140u l=0.13u ng=14 as=42p ad=42p ps=168u pd=168u $ same switches
XLp2d lcm p2d lcm 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6p ad=6p ps=24u pd=24u $ integrator2 XScp3, XScn3
XLp2db lcm p2db lcm vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6p ad=6p ps=24u pd=24u $ same switches
XLe1 lcmi e1 lcmi 0 sg13_lv_nmos w=56u l=0.13u ng=6 as=16.8p ad=16.8p ps=67.2u pd=67.2u $ integrator1 XSap2, XSan2, adder XSap2, XSan2, XSbp4, XSbn4
XLo1 lcmi o1 lcmi 0 sg13_lv_nmos w=56u l=0.13u ng=6 as=16.8p ad=16.8p ps=67.2u pd=67.2u $ integrator1 XSbp2, XSbn2, adder XSap4, XSan4, XSbp2, XSbn2
XLe2 lcmi e2 lcmi 0 sg13_lv_nmos w=40u l=0.13u ng=2 as=12p ad=12p ps=48u pd=48u $ integrator1 XSbp4, XSbn4
XLo2 lcmi o2 lcmi 0 sg13_lv_nmos w=40u l=0.13u ng=2 as=12p ad=12p ps=48u pd=48u $ integrator1 XSap4, XSan4
XLe1d lcm e1d lcm 0 sg13_lv_nmos w=160u l=0.13u ng=8 as=48p ad=48p ps=192u pd=192u $ integrator1 XSap1, XSan1, adder XSap1, XSan1, XSbp3, XSbn3
XLe1db lcm e1db lcm vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=48p ad=48p ps=192u pd=192u $ same switches
XLo1d lcm o1d lcm 0 sg13_lv_nmos w=160u l=0.13u ng=8 as=48p ad=48p ps=192u pd=192u $ integrator1 XSbp1, XSbn1, adder XSap3, XSan3, XSbp1, XSbn1
XLo1db lcm o1db lcm vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=48p ad=48p ps=192u pd=192u $ same switches
XLe2d lcm e2d lcm 0 sg13_lv_nmos w=120u l=0.13u ng=6 as=36p ad=36p ps=144u pd=144u $ integrator1 XSbp3, XSbn3
XLe2db lcm e2db lcm vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=36p ad=36p ps=144u pd=144u $ same switches
XLo2d lcm o2d lcm 0 sg13_lv_nmos w=120u l=0.13u ng=6 as=36p ad=36p ps=144u pd=144u $ integrator1 XSap3, XSan3
XLo2db lcm o2db lcm vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=36p ad=36p ps=144u pd=144u $ same switches
XLfbp lrefn fbp lrefn 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6p ad=6p ps=24u pd=24u $ integrator1 XSdp3
XLfbn lrefn fbn lrefn 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6p ad=6p ps=24u pd=24u $ integrator1 XSdn4
XLfbpb lrefp fbpb lrefp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=12p ad=12p ps=48u pd=48u $ integrator1 XSdn3
XLfbnb lrefp fbnb lrefp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=12p ad=12p ps=48u pd=48u $ integrator1 XSdp4
XLchopa lcmi chop lcmi 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6p ad=6p ps=24u pd=24u $ ota1 Xci1, Xci2
XLchopb lcm chop lcm 0 sg13_lv_nmos w=160u l=0.13u ng=8 as=48p ad=48p ps=192u pd=192u $ ota1 Xco1n, Xco2n
XLchopc lcm chop lcm vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=48p ad=48p ps=192u pd=192u $ ota1 Xco3p, Xco4p
XLchopba lcmi chopb lcmi 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6p ad=6p ps=24u pd=24u $ ota1 Xci3, Xci4
XLchopbb lcm chopb lcm 0 sg13_lv_nmos w=160u l=0.13u ng=8 as=48p ad=48p ps=192u pd=192u $ ota1 Xco3n, Xco4n
XLchopbc lcm chopb lcm vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=48p ad=48p ps=192u pd=192u $ ota1 Xco1p, Xco2p

* WIRE ESTIMATES
* About 0.17 fF/um of routing: 500 um for lines that reach both integrators and the adder, 400 um for
* integrator1 and the adder, 300 um within integrator1, 200 um within integrator2 or ota1.
Cwp1 p1 0 85f
Cwp1b p1b 0 85f
Cwp2 p2 0 85f
Cwp2b p2b 0 85f
Cwp1d p1d 0 85f
Cwp1db p1db 0 85f
Cwp2d p2d 0 35f
Cwp2db p2db 0 35f
Cwe1 e1 0 70f
Cwo1 o1 0 70f
Cwe1d e1d 0 70f
Cwe1db e1db 0 70f
Cwo1d o1d 0 70f
Cwo1db o1db 0 70f
Cwe2 e2 0 50f
Cwo2 o2 0 50f
Cwe2d e2d 0 50f
Cwe2db e2db 0 50f
Cwo2d o2d 0 50f
Cwo2db o2db 0 50f
Cwfbp fbp 0 50f
Cwfbpb fbpb 0 50f
Cwfbn fbn 0 50f
Cwfbnb fbnb 0 50f
Cwchop chop 0 35f
Cwchopb chopb 0 35f
Cwstrobe strobe 0 20f

* A shunt of 1 Tohm per node lets the operating point converge at ss_cold, where the loaded latches otherwise fail.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 20p {5n+5*per+5n}

* NON-OVERLAP, cycle 2 (inn above inp) and cycle 3
.meas tran gap21 trig v(p2) val={vdd/2} fall=1 td={t0} targ v(p1) val={vdd/2} rise=1 td={t0}
.meas tran gap12 trig v(p1) val={vdd/2} fall=1 td={t0} targ v(p2) val={vdd/2} rise=1 td={t0}
.meas tran gapd21 trig v(p2d) val={vdd/2} fall=1 td={t0} targ v(p1) val={vdd/2} rise=1 td={t0}
.meas tran gapd12 trig v(p1d) val={vdd/2} fall=1 td={t0} targ v(p2) val={vdd/2} rise=1 td={t0}
.meas tran nonoverlap_ns param='min(gap12,gap21)*1e9'
.meas tran nonoverlap_delayed_ns param='min(gapd12,gapd21)*1e9'

* DELAYED PHASES AND STROBE
.meas tran p1d_fall trig v(p1) val={vdd/2} fall=1 td={t0} targ v(p1d) val={vdd/2} fall=1 td={t0}
.meas tran p2d_fall trig v(p2) val={vdd/2} fall=1 td={t0} targ v(p2d) val={vdd/2} fall=1 td={t0}
.meas tran p1d_delay_ns param='p1d_fall*1e9'
.meas tran p2d_delay_ns param='p2d_fall*1e9'
.meas tran strobe_rise trig v(p1) val={vdd/2} rise=1 td={t0} targ v(strobe) val={vdd/2} rise=1 td={t0}
.meas tran strobe_fall trig v(p1) val={vdd/2} fall=1 td={t0} targ v(strobe) val={vdd/2} fall=1 td={t0}
.meas tran strobe_delay_ns param='strobe_rise*1e9'
.meas tran chop_edge trig v(chop) val={vdd/2} cross=1 td={t0} targ v(p1) val={vdd/2} rise=1 td={t0}
.meas tran chop_lead_ns param='chop_edge*1e9'

* DECISION AND LATCH MARGIN
.meas tran decision_q trig v(strobe) val={vdd/2} rise=1 td={t1} targ v(v) val={vdd/2} rise=1 td={t1}
.meas tran decision_qb trig v(strobe) val={vdd/2} rise=1 td={t0} targ v(vb) val={vdd/2} rise=1 td={t0}
.meas tran decision_ns param='max(decision_q,decision_qb)*1e9'
.meas tran margin_q trig v(v) val={0.9*vdd} rise=1 td={t1} targ v(p2d) val={vdd/2} rise=1 td={t1}
.meas tran margin_qb trig v(vb) val={0.9*vdd} rise=1 td={t0} targ v(p2d) val={vdd/2} rise=1 td={t0}
.meas tran latch_margin_ns param='min(margin_q,margin_qb)*1e9'

* EDGES AT THE LOADS
.meas tran p2_rise trig v(p2) val={0.1*vdd} rise=1 td={t0} targ v(p2) val={0.9*vdd} rise=1 td={t0}
.meas tran p2_fall trig v(p2) val={0.9*vdd} fall=1 td={t0} targ v(p2) val={0.1*vdd} fall=1 td={t0}
.meas tran p1_rise trig v(p1) val={0.1*vdd} rise=1 td={t0} targ v(p1) val={0.9*vdd} rise=1 td={t0}
.meas tran p1d_rise trig v(p1d) val={0.1*vdd} rise=1 td={t0} targ v(p1d) val={0.9*vdd} rise=1 td={t0}
.meas tran e1d_rise trig v(e1d) val={0.1*vdd} rise=1 td={t0} targ v(e1d) val={0.9*vdd} rise=1 td={t0}
.meas tran o1d_rise trig v(o1d) val={0.1*vdd} rise=1 td={t0} targ v(o1d) val={0.9*vdd} rise=1 td={t0}
.meas tran fbp_rise trig v(fbp) val={0.1*vdd} rise=1 td={t0} targ v(fbp) val={0.9*vdd} rise=1 td={t0}
.meas tran edge_ns param='max(max(max(p2_rise,p2_fall),max(p1_rise,p1d_rise)),max(max(e1d_rise,o1d_rise),fbp_rise))*1e9'

* EDGES IN THE STROBE DELAY, LAST TWO STAGES
.meas tran sd10_rise trig v(xclk.sd10) val={0.1*vdd} rise=1 td={t0} targ v(xclk.sd10) val={0.9*vdd} rise=1 td={t0}
.meas tran sd10_fall trig v(xclk.sd10) val={0.9*vdd} fall=1 td={t0} targ v(xclk.sd10) val={0.1*vdd} fall=1 td={t0}
.meas tran sd11_rise trig v(xclk.sd11) val={0.1*vdd} rise=1 td={t0} targ v(xclk.sd11) val={0.9*vdd} rise=1 td={t0}
.meas tran sd11_fall trig v(xclk.sd11) val={0.9*vdd} fall=1 td={t0} targ v(xclk.sd11) val={0.1*vdd} fall=1 td={t0}
.meas tran strobe_delay_edge_ns param='max(max(sd10_rise,sd10_fall),max(sd11_rise,sd11_fall))*1e9'

* SELECTS ALTERNATE AND STAY LOW WHILE DISABLED
.meas tran e1_cyc2 max v(e1) from={t0+3n} to={t0+per/2+1n}
.meas tran o1_cyc2 max v(o1) from={t0+3n} to={t0+per/2+1n}
.meas tran e1_cyc3 max v(e1) from={t1+3n} to={t1+per/2+1n}
.meas tran o1_cyc3 max v(o1) from={t1+3n} to={t1+per/2+1n}
.meas tran e2d_cyc2 max v(e2d) from={t0+per/2+4n} to={t1+1n}
.meas tran o2d_cyc2 max v(o2d) from={t0+per/2+4n} to={t1+1n}
.meas tran fbp_cyc2 max v(fbp) from={t0+per/2+4n} to={t1+1n}
.meas tran fbn_cyc2 max v(fbn) from={t0+per/2+4n} to={t1+1n}
.meas tran fbp_cyc3 max v(fbp) from={t1+per/2+4n} to={t1+per+1n}
.meas tran fbn_cyc3 max v(fbn) from={t1+per/2+4n} to={t1+per+1n}
.meas tran off_p1 max v(p1) from=1n to=29n
.meas tran off_strobe max v(strobe) from=1n to=29n
.meas tran off_e1d max v(e1d) from=1n to=29n

* SUPPLY CURRENT OVER TWO CYCLES
.meas tran iclk avg i(Vclkgen) from={5n+2*per} to={5n+4*per}
.meas tran icomp avg i(Vcomp) from={5n+2*per} to={5n+4*per}
.meas tran clock_generator_ua param='iclk*1e6'
.meas tran comparator_ua param='icomp*1e6'

.control
set num_threads=1
.endc
.end
