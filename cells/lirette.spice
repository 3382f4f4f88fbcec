.subckt lirette vdd vss vinp vinn vrefp vrefn vcm ibias clk enable slow bitstream ready

* BIAS AND SEQUENCING
Xbias vdd vss ibias enable slow vbp vbpc vbnc vbn vcmi bias
Xseq clk enable rst ready vdd vss sequencer
Xrstb rst rstb vdd vss lirette_inverter

* CLOCKS
Xclk vdd vss clk enable v vb p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db
+ e2 e2d e2db o2 o2d o2db chop chopb strobe fbp fbpb fbn fbnb clock_generator

* LOOP
Xi1 vdd vss vinp vinn vcm vcmi vrefp vrefn x1p x1n vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db e2 e2d e2db o2 o2d o2db
+ chop chopb fbp fbpb fbn fbnb rst rstb integrator1
Xi2 vdd vss x1p x1n vcm vcmi x2p x2n vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb integrator2
Xadd vdd vss x2p x2n vinp vinn vcm vcmi qp qn p1 p1b p2 p2b e1 e1d e1db o1 o1d o1db adder
Xcmp vdd vss qp qn strobe v vb comparator

* OUTPUT
Xbuf1 vb bitstream vdd vss lirette_inverter

* DECOUPLING
* The switches return about 6 pF of plates to vcm every phase and the DAC takes its charge from the references,
* so each of these pins is held by 2.4 pF on chip.
XCvcm vcm vss cap_cmim w=40u l=40u
XCvrp vrefp vss cap_cmim w=40u l=40u
XCvrn vrefn vss cap_cmim w=40u l=40u
.ends lirette

.subckt lirette_inverter a y vdd vss
* drives the reset of both integrators, 3 pF of switch gates in all
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=4.68u pd=4.68u
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=8.68u pd=8.68u
.ends lirette_inverter
