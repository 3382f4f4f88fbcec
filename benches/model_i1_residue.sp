model i1 residue: first integrator with a slow error between ota1's choppers, chopper held and then running
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/switches.spice
.include ../cells/bias.spice
.include ../cells/ota1.spice
* bench copies of ota1 and integrator1 with the error source, written by scripts/model_bench.py
.include residue_cells.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2 fclk_mhz=25.6
.param slowlevel={fclk_mhz < 10 ? vdd : 0}
.param per={1u/fclk_mhz} t0=2n gap=0.8n lag=1n edge=200p
.param error=2m
* x1 is read mid-phi1. The error is +error in cycles 1 to 4, -error in cycles 4 to 13 and +error again after, each
* change falling in phi1 after a read. The chopper is held high to cycle 8 and from there turns in the gap before
* every phi1, as the clock generator turns it, so every read in the running part sees it high. The drifts over
* cycles 2 to 4 and 5 to 7 (held) and 9 to 13 and 15 to 19 (running) are read, so no read spans a change of the
* error. The bench sets error itself.
.param early={per/4-0.3n} tswap1={t0+4.3*per} tswap2={t0+13.3*per} tstop={t0+19*per+early+0.5n}
.csparam t2={t0+2*per+early}
.csparam t4={t0+4*per+early}
.csparam t5={t0+5*per+early}
.csparam t7={t0+7*per+early}
.csparam t9={t0+9*per+early}
.csparam t13={t0+13*per+early}
.csparam t15={t0+15*per+early}
.csparam t19={t0+19*per+early}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Rcm vcms vcm 50
* The DAC's references sit 10 mV about vcm, so its plates are driven in phi2 as in the loop while x1 moves by a few
* millivolts a cycle and the OTA stays in its small-signal range, as it is for its flicker.
Vrps vrps 0 {vcm+10m}
Rrp vrps vrefp 50
Vrns vrns 0 {vcm-10m}
Rrn vrns vrefn 50

* BIAS
Vbs vbs 0 {vdd}
Iref mref 0 10u
XMref mref mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibias mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ven ens 0 {vdd}
Ren ens enable 50
Vslow slows 0 {slowlevel}
Rslow slows slow 50
Xbias vdd 0 ibias enable slow vbp vbpc vbnc vbn vcmi bias

* ZERO INPUT
Rip vcms vinp 500
Rin vcms vinn 500

* PHASES
* Ideal-edged phases through 50 ohm stand in for the clock generator, whose own run gives the window. Every
* phase rises gap after the other phase's delayed copy falls, and each plain phase falls lag ahead of its copy.
Vp1 p1s 0 pulse(0 {vdd} {t0+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp1 p1s p1 50
Vp1b p1bs 0 pulse({vdd} 0 {t0+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp1b p1bs p1b 50
Vp1d p1ds 0 pulse(0 {vdd} {t0+gap} {edge} {edge} {per/2-gap-edge} {per})
Rp1d p1ds p1d 50
Vp1db p1dbs 0 pulse({vdd} 0 {t0+gap} {edge} {edge} {per/2-gap-edge} {per})
Rp1db p1dbs p1db 50
Vp2 p2s 0 pulse(0 {vdd} {t0+per/2+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp2 p2s p2 50
Vp2b p2bs 0 pulse({vdd} 0 {t0+per/2+gap} {edge} {edge} {per/2-gap-lag-edge} {per})
Rp2b p2bs p2b 50
Vp2d p2ds 0 pulse(0 {vdd} {t0+per/2+gap} {edge} {edge} {per/2-gap-edge} {per})
Rp2d p2ds p2d 50
Vp2db p2dbs 0 pulse({vdd} 0 {t0+per/2+gap} {edge} {edge} {per/2-gap-edge} {per})
Rp2db p2dbs p2db 50

* INPUT PAIR SELECTS
* pair A samples in even cycles and transfers in odd ones, pair B the other way round
Ve1 e1s 0 pulse(0 {vdd} {t0+gap} {edge} {edge} {per/2-gap-lag-edge} {2*per})
Re1 e1s e1 50
Ve1d e1ds 0 pulse(0 {vdd} {t0+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Re1d e1ds e1d 50
Ve1db e1dbs 0 pulse({vdd} 0 {t0+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Re1db e1dbs e1db 50
Vo1 o1s 0 pulse(0 {vdd} {t0+per+gap} {edge} {edge} {per/2-gap-lag-edge} {2*per})
Ro1 o1s o1 50
Vo1d o1ds 0 pulse(0 {vdd} {t0+per+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Ro1d o1ds o1d 50
Vo1db o1dbs 0 pulse({vdd} 0 {t0+per+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Ro1db o1dbs o1db 50
Ve2 e2s 0 pulse(0 {vdd} {t0+per/2+gap} {edge} {edge} {per/2-gap-lag-edge} {2*per})
Re2 e2s e2 50
Ve2d e2ds 0 pulse(0 {vdd} {t0+per/2+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Re2d e2ds e2d 50
Ve2db e2dbs 0 pulse({vdd} 0 {t0+per/2+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Re2db e2dbs e2db 50
Vo2 o2s 0 pulse(0 {vdd} {t0+1.5*per+gap} {edge} {edge} {per/2-gap-lag-edge} {2*per})
Ro2 o2s o2 50
Vo2d o2ds 0 pulse(0 {vdd} {t0+1.5*per+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Ro2d o2ds o2d 50
Vo2db o2dbs 0 pulse({vdd} 0 {t0+1.5*per+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Ro2db o2dbs o2db 50

* DAC SELECTS
* v alternates, so the DAC takes both references in phi2 as in the loop and its branch carries the error's charge
* like the input branch. Any unequal up and down steps drift x1 alike with either sign of the error and drop out.
Vfbp fbps 0 pulse(0 {vdd} {t0+per/2+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Rfbp fbps fbp 50
Vfbpb fbpbs 0 pulse({vdd} 0 {t0+per/2+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Rfbpb fbpbs fbpb 50
Vfbn fbns 0 pulse(0 {vdd} {t0+1.5*per+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Rfbn fbns fbn 50
Vfbnb fbnbs 0 pulse({vdd} 0 {t0+1.5*per+gap} {edge} {edge} {per/2-gap-edge} {2*per})
Rfbnb fbnbs fbnb 50

* ERROR, CHOPPER AND RESET
Verr err 0 pwl(0 {error} {tswap1} {error} {tswap1+edge} {-error} {tswap2} {-error} {tswap2+edge} {error})
Vchop chops 0 pulse({vdd} 0 {t0+8*per+0.2n} {edge} {edge} {per-edge} {2*per})
Rchop chops chop 50
Vchopb chopbs 0 pulse(0 {vdd} {t0+8*per+0.2n} {edge} {edge} {per-edge} {2*per})
Rchopb chopbs chopb 50
Vrst rsts 0 pwl(0 {vdd} {t0+per} {vdd} {t0+per+edge} 0)
Rrst rsts rst 50
Vrstb rstbs 0 pwl(0 0 {t0+per} 0 {t0+per+edge} {vdd})
Rrstb rstbs rstb 50

* DEVICE UNDER TEST
Xi1 vdd 0 vinp vinn vcm vcmi vrefp vrefn x1p x1n vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db e2 e2d e2db o2 o2d o2db
+ chop chopb fbp fbpb fbn fbnb rst rstb err integrator1_residue

* OUTPUT LOAD
* d2 goes to the second summing node, modelled as vcmi through an on switch, and c2 samples x1 in phi1 only.
* Wiring is 0.2 pF per output.
XCd2p x1p d2p cap_cmim w=11.51u l=11.51u
XCd2n x1n d2n cap_cmim w=11.51u l=11.51u
XSd2p d2p vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XSd2n d2n vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XSc2pn x1p p1 c2p 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2pp x1p p1b c2p vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2nn x1n p1 c2n 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2np x1n p1b c2n vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* The c2 plates float in phi2 as in the circuit. 1 Gohm gives them a DC level so the operating point converges.
Rc2p c2p vcm 1g
Rc2n c2n vcm 1g
XCc2p c2p c2pq cap_cmim w=8.13u l=8.13u
XCc2n c2n c2nq cap_cmim w=8.13u l=8.13u
XSc2qp c2pq vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XSc2qn c2nq vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCwp x1p 0 cap_cmim w=11.55u l=11.55u
XCwn x1n 0 cap_cmim w=11.55u l=11.55u

* A 10 Gohm shunt on every node gives the holding capacitor plates a DC path at ss_cold
.options method=gear reltol=1e-4 rshunt=1e10
.save v(x1p) v(x1n)
.tran {per/150} {tstop}

.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)
meas tran x1_2 find x1 at=$&t2
meas tran x1_4 find x1 at=$&t4
meas tran x1_5 find x1 at=$&t5
meas tran x1_7 find x1 at=$&t7
meas tran x1_9 find x1 at=$&t9
meas tran x1_13 find x1 at=$&t13
meas tran x1_15 find x1 at=$&t15
meas tran x1_19 find x1 at=$&t19
.endc
.end
