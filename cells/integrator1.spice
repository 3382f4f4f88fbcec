.subckt integrator1 vdd vss vinp vinn vcm vcmi vrefp vrefn outp outn vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db e2 e2d e2db o2 o2d o2db
+ chop chopb fbp fbpb fbn fbnb rst rstb

* OTA
Xota vdd vss sp sn outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b chop chopb rst rstb ota1

* INTEGRATING CAPACITORS
* a1 = 1 pF / 4 pF
XCip sp outn cap_cmim w=51.58u l=51.58u
XCin sn outp cap_cmim w=51.58u l=51.58u

* INPUT PAIR A, SAMPLES IN EVEN CYCLES
* crossed inputs, since the transfer returns the sampled plate to vcm and so inverts
* 1 pF per side puts kT/C 88 dB below a -6 dBFS tone
XCap lap rap cap_cmim w=25.78u l=25.78u
XCan lan ran cap_cmim w=25.78u l=25.78u
XSap1 vinn lap e1d e1db vdd vss switch_tg
XSap2 rap vcmi e1 vss switch_n
XSap3 lap vcm o2d o2db vdd vss switch_tg
XSap4 rap sp o2 vss switch_n
XSan1 vinp lan e1d e1db vdd vss switch_tg
XSan2 ran vcmi e1 vss switch_n
XSan3 lan vcm o2d o2db vdd vss switch_tg
XSan4 ran sn o2 vss switch_n

* INPUT PAIR B, SAMPLES IN ODD CYCLES
XCbp lbp rbp cap_cmim w=25.78u l=25.78u
XCbn lbn rbn cap_cmim w=25.78u l=25.78u
XSbp1 vinn lbp o1d o1db vdd vss switch_tg
XSbp2 rbp vcmi o1 vss switch_n
XSbp3 lbp vcm e2d e2db vdd vss switch_tg
XSbp4 rbp sp e2 vss switch_n
XSbn1 vinp lbn o1d o1db vdd vss switch_tg
XSbn2 rbn vcmi o1 vss switch_n
XSbn3 lbn vcm e2d e2db vdd vss switch_tg
XSbn4 rbn sn e2 vss switch_n

* DAC
* its own pair, so a ping-pong mismatch never multiplies the shaped noise at fs/2
* Each reference sits within 0.4 V of a rail, where one device passes it, so each select drives a single gate.
XCdp ldp rdp cap_cmim w=25.78u l=25.78u
XCdn ldn rdn cap_cmim w=25.78u l=25.78u
XSdp1 ldp vcm p1d p1db vdd vss switch_tg
XSdp2 rdp vcmi p1 vss switch_n
XSdp3 ldp vrefn fbp vss switch_n
XSdp4 ldp vrefp fbnb vdd switch_p
XSdp5 rdp sp p2 vss switch_n
XSdn1 ldn vcm p1d p1db vdd vss switch_tg
XSdn2 rdn vcmi p1 vss switch_n
XSdn3 ldn vrefp fbpb vdd switch_p
XSdn4 ldn vrefn fbn vss switch_n
XSdn5 rdn sn p2 vss switch_n

* RESET
XSrp sp vcmi rst vss switch_n
XSrn sn vcmi rst vss switch_n
XSro outp outn rst rstb vdd vss switch_tg

.ends integrator1
