model comparator: comparator behind the adder's x2 branch, x2 stepped up and then down across the threshold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/switches.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice

.param vdd=1.2 vcm=0.6 fclk_mhz=25.6 cycles=20
.param per={1u/fclk_mhz} t0=2n gap=0.8n lag=1n edge=200p
* The clock generator's delay line strobes about 3 ns into phi1.
.param tstrobe=3n

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm cms 0 {vcm}
Rcm cms cm 50

* BIAS
* vcmi comes from the bias block, as in the circuit: 10 uA through a bench PMOS mirror, enabled, with slow high at
* 6.4 MHz
Vbs vbs 0 {vdd}
Iref mref 0 10u
XMref mref mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibias mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vbias_en bias_en 0 {vdd}
Vbias_slow bias_slow 0 {fclk_mhz < 10 ? vdd : 0}
Xbias vdd 0 ibias bias_en bias_slow vbp vbpc vbnc vbn cmi bias

* PHASES AND STROBE
Vp1 p1s 0 pulse(0 {vdd} {t0+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp1 p1s p1 50
Vp1b p1bs 0 pulse({vdd} 0 {t0+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp1b p1bs p1b 50
Vp2 p2s 0 pulse(0 {vdd} {t0+per/2+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp2 p2s p2 50
Vp2b p2bs 0 pulse({vdd} 0 {t0+per/2+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp2b p2bs p2b 50
Vstrobe strobes 0 pulse(0 {vdd} {t0+gap+tstrobe} {edge} {edge} {per/2-gap-tstrobe-edge} {per})
Rstrobe strobes strobe 50

* X2 STAIRCASE
* The bench script writes the sources of x2p and x2n, which step in the middle of phi2 while the plates sit on vcm.
.include model_comparator_ramp.inc
Rx2p x2ps x2p 50
Rx2n x2ns x2n 50

* ADDER, X2 BRANCH
XCxp lxp qp cap_cmim w=18.2u l=18.2u
XCxn lxn qn cap_cmim w=18.2u l=18.2u
XSxp1 lxp x2p p1 p1b vdd 0 switch_tg_small
XSxp2 lxp cm p2 p2b vdd 0 switch_tg_small
XSxn1 lxn x2n p1 p1b vdd 0 switch_tg_small
XSxn2 lxn cm p2 p2b vdd 0 switch_tg_small

* ADDER, FEEDFORWARD AND RESET
* the pair that holds its sample in phi1, with zero input
XCudp cm qp cap_cmim w=5.72u l=5.72u
XCudn cm qn cap_cmim w=5.72u l=5.72u
XSqp qp cmi p2 0 switch_n_small
XSqn qn cmi p2 0 switch_n_small
Cwqp qp 0 15f
Cwqn qn 0 15f

* COMPARATOR
Xcomp vdd 0 qp qn strobe q qb comparator
Cq q 0 5f
Cqb qb 0 5f

* A shunt of 1 Tohm per node lets the operating point converge at ss_cold, where the latches otherwise fail.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(q) v(qp) v(qn)
.tran {per/50} {t0+cycles*per}

.control
set num_threads=1
run
let seen = v(qp) - v(qn)
wrdata model_comparator.txt v(q) seen
.endc
.end
