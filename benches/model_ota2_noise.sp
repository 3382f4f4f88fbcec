model ota2 noise: second integrator in its phi2 state, noise at the OTA input for the density fit
.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2 fclk_mhz=25.6
.param slowlevel={fclk_mhz < 10 ? vdd : 0}
* c2 and d2 seen from the summing node as a resistor, 1/(fs (c2 + d2))
.param rsum={1/(fclk_mhz*1meg*0.3p)}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/ota2.spice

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
Vrst rstsource 0 0
Rrst rstsource rst 50
Vrstb rstbsource 0 {vdd}
Rrstb rstbsource rstb 50

* DEVICE UNDER TEST
Xota vdd 0 ip in outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b rst rstb ota2

* C2 AND D2 CAPACITORS
* Their far plates sit on quiet nodes, modelled as vcm through on switches.
XCc2p sp c2p cap_cmim w=8.13u l=8.13u
XCc2n sn c2n cap_cmim w=8.13u l=8.13u
XCd2p dp d2p cap_cmim w=11.51u l=11.51u
XCd2n dn d2n cap_cmim w=11.51u l=11.51u
XSc2pn c2p vdd vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2pp c2p 0 vcm vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2nn c2n vdd vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSc2np c2n 0 vcm vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSd2pn d2p vdd vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSd2pp d2p 0 vcm vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSd2nn d2n vdd vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XSd2np d2n 0 vcm vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

* SUMMING NODES
* The summing-side plates reach the summing node through phi2 switches and are reset to vcmi in phi1.
XMsc2p sp p2 sump 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMsc2n sn p2 sumn 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMsd2p dp p2 sump 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMsd2n dn p2 sumn 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMrc2p sp p1 vcmi 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMrc2n sn p1 vcmi 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMrd2p dp p1 vcmi 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMrd2n dn p1 vcmi 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XCintp sump outn cap_cmim w=12.87u l=12.87u
XCintn sumn outp cap_cmim w=12.87u l=12.87u

* OUTPUT LOAD
* The adder's x2 capacitor goes to the comparator input, modelled as vcmi through an on switch.
* Wiring is 0.1 pF per output.
XCap outp adp cap_cmim w=18.26u l=18.26u
XCan outn adn cap_cmim w=18.26u l=18.26u
XSap adp vdd vcmi 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XSan adn vdd vcmi 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XCwp outp 0 cap_cmim w=8.16u l=8.16u
XCwn outn 0 cap_cmim w=8.16u l=8.16u

* NOISE INPUT AND SUMMING-NODE PATHS
* Vdp is in series with the OTA's positive input, so noise referred to it is the OTA's own differential input
* noise in its closed-loop setting. Noiseless resistors of rsum hold the summing nodes, as c2 and d2 do in the
* switched circuit.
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
wrdata model_ota2_noise.txt inoise_spectrum
.endc
.end
