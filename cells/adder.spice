.subckt adder vdd vss x2p x2n vinp vinn vcm vcmi qp qn p1 p1b p2 p2b e1 e1d e1db o1 o1d o1db

* X2 BRANCH
* s = 10 is the ratio of the x2 capacitor to the feedforward capacitor
XCxp lxp qp cap_cmim w=18.2u l=18.2u
XCxn lxn qn cap_cmim w=18.2u l=18.2u
XSxp1 lxp x2p p1 p1b vdd vss switch_tg_small
XSxp2 lxp vcm p2 p2b vdd vss switch_tg_small
XSxn1 lxn x2n p1 p1b vdd vss switch_tg_small
XSxn2 lxn vcm p2 p2b vdd vss switch_tg_small

* FEEDFORWARD PAIR A, SAMPLES IN EVEN CYCLES
* crossed inputs, since the held plate joins the comparator node inverted
XCap lap rap cap_cmim w=5.72u l=5.72u
XCan lan ran cap_cmim w=5.72u l=5.72u
XSap1 vinn lap e1d e1db vdd vss switch_tg_small
XSap2 rap vcmi e1 vss switch_n_small
XSap3 lap vcm o1d o1db vdd vss switch_tg_small
XSap4 rap qp o1 vss switch_n_small
XSan1 vinp lan e1d e1db vdd vss switch_tg_small
XSan2 ran vcmi e1 vss switch_n_small
XSan3 lan vcm o1d o1db vdd vss switch_tg_small
XSan4 ran qn o1 vss switch_n_small

* FEEDFORWARD PAIR B, SAMPLES IN ODD CYCLES
XCbp lbp rbp cap_cmim w=5.72u l=5.72u
XCbn lbn rbn cap_cmim w=5.72u l=5.72u
XSbp1 vinn lbp o1d o1db vdd vss switch_tg_small
XSbp2 rbp vcmi o1 vss switch_n_small
XSbp3 lbp vcm e1d e1db vdd vss switch_tg_small
XSbp4 rbp qp e1 vss switch_n_small
XSbn1 vinp lbn o1d o1db vdd vss switch_tg_small
XSbn2 rbn vcmi o1 vss switch_n_small
XSbn3 lbn vcm e1d e1db vdd vss switch_tg_small
XSbn4 rbn qn e1 vss switch_n_small

* COMPARATOR-SIDE RESET
* plates return to the OTA input common mode, where the PMOS StrongARM pair has headroom
XSqp qp vcmi p2 vss switch_n_small
XSqn qn vcmi p2 vss switch_n_small

* WIRE ESTIMATES
Cwqp qp 0 15f
Cwqn qn 0 15f
.ends adder
