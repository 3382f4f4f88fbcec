Lirette whole modulator from enable, DC input

.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/adder.spice
.include ../cells/lirette.spice
.include ../benches/sequencer_logic.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2 fclk_mhz=25.6 vin_fs=0.5
* cycles after enable: the loop figures read cycles 64 to 144
.param cycles=144
.param tclk={1u/fclk_mhz} tenable={3*tclk} tstop={tenable+(cycles+0.25)*tclk}
.param slowlevel={fclk_mhz < 10 ? vdd : 0}
.csparam fclk={fclk_mhz*1meg}
.csparam vinfs={vin_fs}
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam tenablev={tenable}
.csparam tstopv={tstop}
.csparam cyclesv={cycles}
.csparam vrefpv={vrefp}
.csparam vrefnv={vrefn}
.csparam fullscale={vrefp-vrefn}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Rcm vcms vcm 50
Vrps vrps 0 {vrefp}
Rrp vrps vrefp 50
Vrns vrns 0 {vrefn}
Rrn vrns vrefn 50

* BIAS CURRENT
* a bench PMOS mirror, so the pin falls idle when the bias block cuts its path
Vbs vbs 0 {vdd}
Iref mref 0 10u
XMref mref mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibm mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vbm ibm ibias 0

* INPUT
Vips vips 0 {vcm + 0.4*vin_fs}
Rip vips vinp 500
Vins vins 0 {vcm - 0.4*vin_fs}
Rin vins vinn 500

* CLOCK AND CONTROLS
Vclk clks 0 pulse(0 {vdd} 0 200p 200p {tclk/2-200p} {tclk})
Rclk clks clk 50
Ven ens 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
Ren ens enable 50
Vslow slows 0 {slowlevel}
Rslow slows slow 50

* DUT
Xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk enable slow bitstream ready lirette

* OUTPUT LOADS
Xldb lbit bitstream vdd 0 sg13g2_buf_1
Xldr lrdy ready vdd 0 sg13g2_buf_1
Cldb lbit 0 5f
Cldr lrdy 0 5f

* A loose trtol and a 2 ns step ceiling cut the time points per cycle from 630 to 260 with the same bitstream.
* trtol=20 rather than 30: three runs that stalled near a clock edge with 30 went through with 20, and so did all
* fifteen runs of the sign-off, at the same cost (note "Time step of the loop bench").
* A 10 Gohm shunt on every node gives the holding capacitor plates a DC path, without which the
* operating point fails at ss_cold. It draws under 0.1 nA a node. An abstol of 100 pA, a vntol of 10 uV and
* the KLU solver make the step collapse less often as the strobe rises, and scripts/loop_bench.py runs this deck
* again with other solver settings when it does.
.options method=gear reltol=2e-4 trtol=20 itl4=50 rshunt=1e10 abstol=1e-10 vntol=1e-5 klu
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(bitstream) v(xdut.p2) v(xdut.p2d)
+ i(Vdd) i(Vrps) i(Vrns) i(Vcms) i(Vbm)
.tran 0.2n {tstop} 0 2n

.control
set num_threads=1
* d_cosim would otherwise take trtol down to 1 for the whole circuit
set xtrtol=20
run
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let bit = v(bitstream)
let phi2 = v(xdut.p2)
let phi2d = v(xdut.p2d)
let power = -($&vddv*i(Vdd) + $&vrefpv*i(Vrps) + $&vrefnv*i(Vrns) + $&vcmv*i(Vcms)) + $&vddv*i(Vbm)
set wr_singlescale
set wr_vecnames
wrdata loop.txt x1p x1n x2p x2n bit phi2 phi2d power
echo "fclk $&fclk" > loop_params.txt
echo "vin_fs $&vinfs" >> loop_params.txt
echo "vdd $&vddv" >> loop_params.txt
echo "vcm $&vcmv" >> loop_params.txt
echo "full_scale $&fullscale" >> loop_params.txt
echo "t_enable $&tenablev" >> loop_params.txt
echo "cycles $&cyclesv" >> loop_params.txt
.endc
.end
