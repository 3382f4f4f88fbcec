ota1 ac: first integrator around ota1 in its phi2 and phi1 states, loop gains by double injection
.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/ota1.spice
.csparam vddc={vdd}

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
Vslow slowsource 0 0
Rslow slowsource slow 50
Xbias vdd 0 ibias enable slow vbp vbpc vbnc vbn vcmi bias

* STATIC PHASES
* Every switch control is a static level here, so AC sees exactly one phase. The control block toggles them.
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

* LOOP PROBES
* Each loop is measured by Middlebrook's double injection, a voltage run and a current run at the same point,
* combined in the control block. The switched-capacitor common-mode feedback is held in the integrator's phase,
* so its refresh capacitors sit across the sense capacitors in phi2 and are parked on vcm and vbn in phi1.
* The summing nodes and the common-mode feedback node float at DC as in the circuit. Huge inductors tie them to
* the values the switched circuit settles to (no differential output, sense plates at vbn plus the output
* common-mode error) and open above a few mHz.
Vdp ip sump dc 0 ac 0
Vdn in sumn dc 0 ac 0
Idp 0 ip dc 0 ac 0
Idn 0 in dc 0 ac 0
Bdp dcp 0 v = v(vcmi) - 0.5 * (v(outp) - v(outn))
Bdn dcn 0 v = v(vcmi) + 0.5 * (v(outp) - v(outn))
Ldp sump dcp 1e12
Ldn sumn dcn 1e12
* The common-mode loop is broken between the cell's series switch Xrs and the controlled sink gates. The
* bench (scripts/ac_bench.py) runs a copy of the netlist whose Xrs ends on ctrlx, and Vcmf joins ctrlx to ctrl,
* so the switch's on-resistance is inside the measured loop.
Vcmf xota.ctrl xota.ctrlx dc 0 ac 0
Icmf 0 xota.ctrl dc 0 ac 0
Bcmf dccm 0 v = v(vbn) + 0.5 * (v(outp) + v(outn)) - v(vcm)
Lcmf xota.cmfb dccm 1e12

.control
set num_threads=1
let worstgain = 1000
let worstpm = 1000
let worstcm = 1000
* BIAS MODES
* Each phase is measured with slow low (25.6 MHz) and high (6.4 MHz, every bias at a quarter), and the worst is kept.
set mode = low
foreach high 0 1
  if $high = 1
    set mode = high
    alter vslow dc = $&vddc
  end
  let state = 2
  alter vp2 dc = $&vddc
  alter vp2b dc = 0
  alter vp1 dc = 0
  alter vp1b dc = $&vddc
  while state > 0
    if state = 1
      alter vp2 dc = 0
      alter vp2b dc = $&vddc
      alter vp1 dc = $&vddc
      alter vp1b dc = 0
    end
    op
    echo "slow $mode, phi$&state operating point"
    print v(outp) v(outn) v(ip) v(in) v(xota.ctrl) v(vbn) v(vcmi) i(vdd)

    * DIFFERENTIAL LOOP
    alter vdp ac = 0.5
    alter vdn ac = -0.5
    ac dec 20 10 10g
    set injected = $curplot
    let tv = -(v(sump) - v(sumn)) / (v(ip) - v(in))
    let gainvec = db((v(outp) - v(outn)) / (v(ip) - v(in)))
    alter vdp ac = 0
    alter vdn ac = 0
    alter idp ac = 1
    alter idn ac = -1
    ac dec 20 10 10g
    let iy = -(i(vdp) - i(vdn)) / 2
    let ti = -iy / (1 + iy)
    let t = ({$injected}.tv * ti - 1) / ({$injected}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    * a crossover that is not found leaves a margin of -820 deg, never the last case's
    let dpm = -1000
    let dfc = 0
    meas ac dpm find tph when tdb=0
    meas ac dfc when tdb=0
    let dpm = dpm + 180
    let gainlow = {$injected}.gainvec[0]
    echo "slow $mode, phi$&state: differential gain $&gainlow dB, phase margin $&dpm deg"
    let worstgain = min(worstgain, gainlow)
    let worstpm = min(worstpm, dpm)
    alter idp ac = 0
    alter idn ac = 0

    * COMMON-MODE LOOP
    alter vcmf ac = 1
    ac dec 20 10 10g
    set injected = $curplot
    let tv = -v(xota.ctrlx) / v(xota.ctrl)
    alter vcmf ac = 0
    alter icmf ac = 1
    ac dec 20 10 10g
    let iy = -i(vcmf)
    let ti = -iy / (1 + iy)
    let t = ({$injected}.tv * ti - 1) / ({$injected}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let cpm = -1000
    let cfc = 0
    meas ac cpm find tph when tdb=0
    meas ac cfc when tdb=0
    let cpm = cpm + 180
    echo "slow $mode, phi$&state: common-mode phase margin $&cpm deg"
    let worstcm = min(worstcm, cpm)
    alter icmf ac = 0
    let state = state - 1
  end
end
echo "gain_db = $&worstgain"
echo "pm_deg = $&worstpm"
echo "cm_pm_deg = $&worstcm"
.endc
.end
