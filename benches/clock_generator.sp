clock generator and comparator timing at 25.6 MHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/clock_generator.spice
.include ../cells/comparator.spice

.param vdd=1.2 vcm=0.6
.param fclk=25.6e6 dv=10u
.param per={1/fclk} t0={5n+2*per-2n} t1={5n+3*per-2n}
* The bias block holds vcmi near 0.3 V. It is taken as vcm/2 so that it follows the corner supply.
.param vcmi={vcm/2}

* SUPPLY
Vdd vdd 0 {vdd}
Vclkgen vdd vdd_clk 0
Vcomp vdd vdd_comp 0

* STIMULUS
Vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {per/2-200p} {per})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 30n 0 30.2n {vdd})
Ren en_src enable 50
* The input sign flips in the middle of every phi2, so every decision changes the latch.
Vinp inp_src 0 pulse({vcmi-dv/2} {vcmi+dv/2} {5n+0.75*per} 100p 100p {per-100p} {2*per})
Vinn inn_src 0 pulse({vcmi+dv/2} {vcmi-dv/2} {5n+0.75*per} 100p 100p {per-100p} {2*per})
Rinp inp_src inp 500
Rinn inn_src inn 500
XCinp inp 0 cap_cmim w=19.15u l=19.15u $ adder node, 0.55 pF
XCinn inn 0 cap_cmim w=19.15u l=19.15u $ adder node, 0.55 pF

* BLOCKS
Xcomp vdd_comp 0 inp inn strobe v vb comparator
Xclk vdd_clk 0 clk enable v vb p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db
+ e2 e2d e2db o2 o2d o2db chop chopb strobe fbp fbpb fbn fbnb clock_generator

* SWITCH GATE AND WIRE LOADS
XLp1 p1 0 cap_cmim w=23.1u l=23.1u $ 0.8 pF
XLp1b p1b 0 cap_cmim w=11.5u l=11.5u $ 0.2 pF
XLp2 p2 0 cap_cmim w=25.8u l=25.8u $ 1.0 pF
XLp2b p2b 0 cap_cmim w=11.5u l=11.5u $ 0.2 pF
XLp1d p1d 0 cap_cmim w=20u l=20u $ 0.6 pF
XLp1db p1db 0 cap_cmim w=20u l=20u $ 0.6 pF
XLp2d p2d 0 cap_cmim w=20u l=20u $ 0.6 pF
XLp2db p2db 0 cap_cmim w=20u l=20u $ 0.6 pF
XLe1 e1 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLo1 o1 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLe2 e2 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLo2 o2 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLe1d e1d 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLe1db e1db 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLo1d o1d 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLo1db o1db 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLe2d e2d 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLe2db e2db 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLo2d o2d 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLo2db o2db 0 cap_cmim w=16.3u l=16.3u $ 0.4 pF
XLfbp fbp 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLfbpb fbpb 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLfbn fbn 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLfbnb fbnb 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLchop chop 0 cap_cmim w=11.5u l=11.5u $ 0.2 pF
XLchopb chopb 0 cap_cmim w=11.5u l=11.5u $ 0.2 pF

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
