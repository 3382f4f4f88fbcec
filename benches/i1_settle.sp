Lirette first integrator settling of the worst -6 dBFS step

.include ../cells/integrator1.spice
.include ../cells/integrator2.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2 fclk_mhz=25.6
.param tclk={1u/fclk_mhz} cycles=4 trelease={(cycles+0.1)*tclk} tsettled=100n
.param tstop={(cycles+0.5)*tclk+tsettled}
.csparam vddv={vdd}
.csparam trel={trelease}
.csparam tclkv={tclk}
.csparam tstopv={tstop}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Rcm vcms vcm 50
Vrps vrps 0 {vrefp}
Rrp vrps vrefp 50
Vrns vrns 0 {vrefn}
Rrn vrns vrefn 50

* BIAS CURRENT
Vbs vbs 0 {vdd}
Iref mref 0 10u
XMref mref mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibias mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT AT +0.5 OF FULL SCALE
Vips vips 0 {vcm + 0.2}
Rip vips vinp 500
Vins vins 0 {vcm - 0.2}
Rin vins vinn 500

* CLOCK, ENABLE, RESET
* The clock stops low after the release cycle, so the measured phi2 runs on for tsettled and gives the settled
* reference in the same run.
Vclk clks 0 pulse(0 {vdd} 0 200p 200p {tclk/2-200p} {tclk} {cycles+1})
Rclk clks clk 50
Ven ens 0 {vdd}
Ren ens enable 50
Vslow slows 0 0
Rslow slows slow 50
Vrst rsts 0 pwl(0 {vdd} {trelease} {vdd} {trelease+200p} 0)
Rrst rsts rst 50
Vrstb rstbs 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
Rrstb rstbs rstb 50

* COMPARATOR HELD AT V = -1
* 10 mV below its other input at the OTA input common mode, through the adder's source impedance
Vqp qps 0 0.29
Rqp qps qp 1k
Vqn qns 0 0.30
Rqn qns qn 1k
Cqp qp 0 0.5p
Cqn qn 0 0.5p

* BLOCKS
Xbias vdd 0 ibias enable slow vbp vbpc vbnc vbn vcmi bias
Xclk vdd 0 clk enable v vb p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db
+ e2 e2d e2db o2 o2d o2db chop chopb strobe fbp fbpb fbn fbnb clock_generator
Xcmp vdd 0 qp qn strobe v vb comparator
Xi1 vdd 0 vinp vinn vcm vcmi vrefp vrefn x1p x1n vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db e2 e2d e2db o2 o2d o2db
+ chop chopb fbp fbpb fbn fbnb rst rstb integrator1

* NEXT STAGE
* the second integrator's c2 and d2 capacitors with their switches
Xi2 vdd 0 x1p x1n vcm vcmi x2p x2n vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb integrator2

* A 10 Gohm shunt on every node gives the holding capacitor plates a DC path at ss_cold
.options method=gear reltol=1e-4 rshunt=1e10
.save v(x1p) v(x1n) v(p2) v(p2d)
* A 1 ns step ceiling misses the last tens of microvolts of x1 and reads a third of the error at ss_cold.
.tran 0.1n {tstop} 0 0.1n

.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)

* The step starts from x1 as held before p2 rises, because x1 already kicks the wrong way by the time p2d rises.
* x1 is taken 0.5 ns ahead of the time at which p2 would have fallen, one period after its last fall. By the
* p2 half-supply crossing the summing-node switches are already open, and their charge moves x1 by about 0.7 mV
* within 0.1 ns, so a sample there reads the edge.
meas tran fast_start find x1 when v(p2)=$&vddv/2 rise=1 td=$&trel
meas tran window_start when v(p2d)=$&vddv/2 rise=1 td=$&trel
meas tran last_fall when v(p2)=$&vddv/2 fall=last
let fast_at = last_fall + $&tclkv - 0.5e-9
meas tran fast_end find x1 at=$&fast_at
meas tran slow_end find x1 at=$&tstopv
let window_ns = 1e9*(fast_at - window_start)
let step_v = slow_end - fast_start
let error_pct = 100*abs(fast_end - slow_end)/abs(step_v)
print window_ns
print step_v
print error_pct
.endc
.end
