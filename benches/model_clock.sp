model clock: integrating window of the first integrator, p2d rising to p2 falling
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/clock_generator.spice

.param vdd=1.2 vcm=0.6 fclk_mhz=25.6
.param per={1u/fclk_mhz} tmark={5n+1.25*per}
.param vcmi={vcm/2}

* SUPPLY
Vdd vdd 0 {vdd}

* STIMULUS
Vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {per/2-200p} {per})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
Ren en_src enable 50
* The decision is held at v = 1, which loads the DAC selects as a held bit does.
Vv v_src 0 {vdd}
Rv v_src v 1k
Vvb vb_src 0 0
Rvb vb_src vb 1k

* BLOCK
Xclk vdd 0 clk enable v vb p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db
+ e2 e2d e2db o2 o2d o2db chop chopb strobe fbp fbpb fbn fbnb clock_generator

* SWITCH GATE LOADS
* Each line drives one device per kind of switch on it, of the summed width, with source and drain at the voltage
* that kind of switch passes: vcmi for the summing-node and plate NMOS switches, vcm for transmission gates and
* the chopper's output gates, the references for the DAC switches.
Vlcmi lcmi 0 {vcmi}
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

* The time step is bounded by the period, so a 6.4 MHz run takes no more points than a 25.6 MHz one.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(p2) v(p2d)
.tran {per/400} {5n+2*per+2n}

* WINDOW, cycle 1
.meas tran window_s trig v(p2d) val={vdd/2} rise=1 td={tmark} targ v(p2) val={vdd/2} fall=1 td={tmark}

.control
set num_threads=1
.endc
.end
