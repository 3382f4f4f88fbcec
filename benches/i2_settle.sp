Lirette second integrator settling of the d2 step after release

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

Xi2 vdd 0 x1p x1n vcm vcmi x2p x2n vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb integrator2

* NEXT STAGE
* the adder's x2 capacitors with their switches, which join x2 in phi1 and vcm in phi2, onto the held comparator
* nodes
XCxp lxp qp cap_cmim w=18.2u l=18.2u
XCxn lxn qn cap_cmim w=18.2u l=18.2u
XSxp1 lxp x2p p1 p1b vdd 0 switch_tg_small
XSxp2 lxp vcm p2 p2b vdd 0 switch_tg_small
XSxn1 lxn x2n p1 p1b vdd 0 switch_tg_small
XSxn2 lxn vcm p2 p2b vdd 0 switch_tg_small

* A 10 Gohm shunt on every node gives the holding capacitor plates a DC path at ss_cold
.options method=gear reltol=1e-4 rshunt=1e10
.save v(x1p) v(x1n) v(x2p) v(x2n) v(p2) v(p2d)
* A 1 ns step ceiling misses the last tens of microvolts of x1 and reads a third of the error at ss_cold.
.tran 0.1n {tstop} 0 0.1n

.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)

* As in the first integrator's bench, the step starts from x2 as held before p2 rises and is read 0.5 ns ahead of
* the time at which p2 would have fallen, one period after its last fall, against x2 at the end of the long phi2.
* x2 takes the d2 step of x1 in the same phase, so x1's own settling is part of what x2 has left.
meas tran fast_start find x2 when v(p2)=$&vddv/2 rise=1 td=$&trel
meas tran window_start when v(p2d)=$&vddv/2 rise=1 td=$&trel
meas tran last_fall when v(p2)=$&vddv/2 fall=last
let fast_at = last_fall + $&tclkv - 0.5e-9
meas tran fast_end find x2 at=$&fast_at
meas tran slow_end find x2 at=$&tstopv
meas tran x1_fast_end find x1 at=$&fast_at
meas tran x1_slow_end find x1 at=$&tstopv
let window_ns = 1e9*(fast_at - window_start)
let step_v = slow_end - fast_start
let error_pct = 100*abs(fast_end - slow_end)/abs(step_v)
let x1_error_mv = 1e3*abs(x1_fast_end - x1_slow_end)
print window_ns
print step_v
print error_pct
print x1_error_mv
.endc
.end
