model ota1 noise: first integrator in its phi2 state, chopper held, noise at the OTA input for the density fit
.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2 fclk_mhz=25.6
.param slowlevel={fclk_mhz < 10 ? vdd : 0}
* the input and DAC capacitors seen from the summing node as a resistor, 1/(fs (Cin + Cdac))
.param rsum={1/(fclk_mhz*1meg*2p)}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/ota1.spice

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcmsource 0 {vcm}
Rcm vcmsource vcm 50
* 10 uA through a PMOS mirror
Iref mirror 0 10u
XMref mirror mirror vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMout ibias mirror vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
Ven ensource 0 {vdd}
Ren ensource enable 50
Vslow slowsource 0 {slowlevel}
Rslow slowsource slow 50
Xbias vdd 0 ibias enable slow vbp vbpc vbnc vbn vcmi bias

* STATIC PHASES
Vp1 p1source 0 0
Rp1 p1source p1 50
Vp1b p1bsource 0 {vdd}
Rp1b p1bsource p1b 50
Vp2 p2source 0 {vdd}
Rp2 p2source p2 50
Vp2b p2bsource 0 0
Rp2b p2bsource p2b 50
Vchop chopsource 0 {vdd}
Rchop chopsource chop 50
Vchopb chopbsource 0 0
Rchopb chopbsource chopb 50
Vrst rstsource 0 0
Rrst rstsource rst 50
Vrstb rstbsource 0 {vdd}
Rrstb rstbsource rstb 50

* DEVICE UNDER TEST
Xota vdd 0 ip in outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b chop chopb rst rstb ota1

* INPUT AND DAC CAPACITORS
* Far plates at vcm through the project's 60/0.13 um gates (NMOS 3 x 20 um, PMOS 6 x 10 um).
XCinp sp cinp cap_cmim w=25.82u l=25.82u
XCinn sn cinn cap_cmim w=25.82u l=25.82u
XCdacp sp cdacp cap_cmim w=25.82u l=25.82u
XCdacn sn cdacn cap_cmim w=25.82u l=25.82u
XSinpn cinp vdd vcm 0 sg13_lv_nmos w=60u l=0.13u ng=3 as=17.4p ad=17.4p ps=121.7u pd=121.7u
XSinpp cinp 0 vcm vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=17.4p ad=17.4p ps=123.5u pd=123.5u
XSinnn cinn vdd vcm 0 sg13_lv_nmos w=60u l=0.13u ng=3 as=17.4p ad=17.4p ps=121.7u pd=121.7u
XSinnp cinn 0 vcm vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=17.4p ad=17.4p ps=123.5u pd=123.5u
XSdacpn cdacp vdd vcm 0 sg13_lv_nmos w=60u l=0.13u ng=3 as=17.4p ad=17.4p ps=121.7u pd=121.7u
XSdacpp cdacp 0 vcm vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=17.4p ad=17.4p ps=123.5u pd=123.5u
XSdacnn cdacn vdd vcm 0 sg13_lv_nmos w=60u l=0.13u ng=3 as=17.4p ad=17.4p ps=121.7u pd=121.7u
XSdacnp cdacn 0 vcm vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=17.4p ad=17.4p ps=123.5u pd=123.5u

* SUMMING NODES
* The capacitors' summing-side plates reach the summing node through phi2 switches and are reset to vcmi in phi1.
XMsinp sp p2 sump 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
XMsinn sn p2 sumn 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
XMrsp sp p1 vcmi 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
XMrsn sn p1 vcmi 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
XCintp sump outn cap_cmim w=51.64u l=51.64u
XCintn sumn outp cap_cmim w=51.64u l=51.64u

* OUTPUT LOAD
* d2 goes to the second summing node, modelled as vcmi through an on switch, and c2 samples x1 in phi1 only.
* Wiring is 0.2 pF per output.
XCd2p outp d2p cap_cmim w=11.51u l=11.51u
XCd2n outn d2n cap_cmim w=11.51u l=11.51u
XSd2p d2p vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XSd2n d2n vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XSc2pn outp p1 c2p 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2pp outp p1b c2p vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2nn outn p1 c2n 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2np outn p1b c2n vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* The c2 plates float in phi2 as in the circuit. 1 Gohm gives them a DC level so the operating point converges.
Rc2p c2p vcm 1g
Rc2n c2n vcm 1g
XCc2p c2p c2pq cap_cmim w=8.13u l=8.13u
XCc2n c2n c2nq cap_cmim w=8.13u l=8.13u
XSc2qp c2pq vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XSc2qn c2nq vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCwp outp 0 cap_cmim w=11.55u l=11.55u
XCwn outn 0 cap_cmim w=11.55u l=11.55u

* NOISE INPUT AND SUMMING-NODE PATHS
* Vdp is in series with the OTA's positive input, so noise referred to it is the OTA's own differential input noise
* in its closed-loop setting. The integrator moves (Cin + Cdac) times that voltage per cycle against Cin times the
* input, so the figure at the modulator input is twice the OTA's. The bench script applies that factor.
* In the switched circuit the input and DAC capacitors act on the summing node as the resistor rsum.
* Noiseless resistors of that value hold the summing nodes here. With only capacitors the
* summing node would float, and gate and junction leakage noise would integrate on it as 1/f^2.
Vdp ip sump dc 0 ac 1
Vdn in sumn dc 0
Bdp dcp 0 v = v(vcmi) - 0.5 * (v(outp) - v(outn))
Bdn dcn 0 v = v(vcmi) + 0.5 * (v(outp) - v(outn))
Rdp sump dcp {rsum} noisy=0
Rdn sumn dcn {rsum} noisy=0
Vcmf xota.ctrl xota.cmfb dc 0
Bcmf dccm 0 v = v(vbn) + 0.5 * (v(outp) + v(outn)) - v(vcm)
Lcmf xota.cmfb dccm 1e12

.control
set num_threads=1
noise v(outp, outn) vdp dec 10 10 10meg
setplot noise1
wrdata model_ota1_noise.txt inoise_spectrum
.endc
.end
