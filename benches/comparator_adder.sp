comparator behind a capacitive adder, driven by the clock generator
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/clock_generator.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice

.param vdd=1.2 vcm=0.6
.param fclk=25.6e6 vin=1m
.param per={1/fclk} t3={5n+3*per} t4={5n+4*per}
* The 0.5 pF plate moves by vin times the node capacitance over 0.5 pF, so the comparator sees about vin.
.param vstep={vin*1.1}

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK AND ENABLE
Vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {per/2-200p} {per})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 30n 0 30.2n {vdd})
Ren en_src enable 50

* REFERENCES
Vcm cm_src 0 {vcm}
Rcm cm_src cm 50

* BIAS
* vcmi comes from the bias block, as in the circuit: 10 uA through a bench PMOS mirror, enabled, with slow high at
* 6.4 MHz
Vbs vbs 0 {vdd}
Iref mref 0 10u
XMref mref mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibias mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vbias_en bias_en 0 {vdd}
Vbias_slow bias_slow 0 {fclk < 10e6 ? vdd : 0}
Xbias vdd 0 ibias bias_en bias_slow vbp vbpc vbnc vbn cmi bias

* ADDER INPUT STEP
* The plus-side x2 plate steps up in phi1 of odd cycles and down in phi1 of even cycles, and returns to vcm in phi2.
Vodd step_a cm_src pulse(0 {vstep} {5n+per+1n} 100p 100p {per/2+3n} {2*per})
Veven step_b step_a pulse(0 {-vstep} {5n+2*per+1n} 100p 100p {per/2+3n} {2*per})
Rstep step_b x2p 50
Rx2n cm_src x2n 50

* ADDER, PLUS SIDE
XCx2p x2p cinp cap_cmim w=18.26u l=18.26u $ x2 branch, 0.5 pF
XCudp cm cinp cap_cmim w=5.77u l=5.77u $ feedforward branch, 0.05 pF
XMrp cinp p2 cmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ resets 0.55 pF to vcmi within phi2

* ADDER, MINUS SIDE
XCx2n x2n cinn cap_cmim w=18.26u l=18.26u $ x2 branch, 0.5 pF
XCudn cm cinn cap_cmim w=5.77u l=5.77u $ feedforward branch, 0.05 pF
XMrn cinn p2 cmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ matches XMrp

* BLOCKS
Xcomp vdd 0 cinp cinn strobe v vb comparator
Xclk vdd 0 clk enable v vb p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db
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
XLfbp fbp 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLfbpb fbpb 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLfbn fbn 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF
XLfbnb fbnb 0 cap_cmim w=14.1u l=14.1u $ 0.3 pF

* A shunt of 1 Tohm per node lets the operating point converge at ss_cold, where the loaded latches otherwise fail.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 20p {t4+per}

* INPUT SEEN BY THE COMPARATOR
.meas tran plus_pos find v(cinp) at={t3+2.5n}
.meas tran minus_pos find v(cinn) at={t3+2.5n}
.meas tran plus_neg find v(cinp) at={t4+2.5n}
.meas tran minus_neg find v(cinn) at={t4+2.5n}
.meas tran seen_pos_uv param='(plus_pos-minus_pos)*1e6'
.meas tran seen_neg_uv param='(plus_neg-minus_neg)*1e6'

* DECISIONS, cycle 3 (plus) and cycle 4 (minus)
.meas tran q_pos find v(v) at={t3+per/2-1n}
.meas tran q_neg find v(v) at={t4+per/2-1n}
.meas tran right_pos param='q_pos/vdd'
.meas tran right_neg param='1-q_neg/vdd'
.meas tran delay_pos trig v(strobe) val={vdd/2} rise=1 td={t3-2n} targ v(v) val={vdd/2} rise=1 td={t3-2n}
.meas tran delay_neg trig v(strobe) val={vdd/2} rise=1 td={t4-2n} targ v(vb) val={vdd/2} rise=1 td={t4-2n}
.meas tran delay_pos_ns param='delay_pos*1e9'
.meas tran delay_neg_ns param='delay_neg*1e9'
.meas tran kickback pp v(cinp) from={t3+2n} to={t3+per/2}
.meas tran kickback_mv param='kickback*1e3'

.control
set num_threads=1
.endc
.end
