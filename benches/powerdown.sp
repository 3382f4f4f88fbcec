Lirette powered down, clock stopped

.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/adder.spice
.include ../cells/lirette.spice

.param vdd=1.32 vcm=0.66 vrefp=1.06 vrefn=0.26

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

* INPUT AT FULL SCALE
Vips vips 0 {vcm + 0.4}
Rip vips vinp 500
Vins vins 0 {vcm - 0.4}
Rin vins vinn 500

* CLOCK STOPPED LOW, ENABLE LOW
Vclk clks 0 0
Rclk clks clk 50
Ven ens 0 0
Ren ens enable 50
Vslow slows 0 0
Rslow slows slow 50

* DUT
Xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk enable slow bitstream ready lirette

* OUTPUT LOADS
Xldb lbit bitstream vdd 0 sg13g2_buf_1
Xldr lrdy ready vdd 0 sg13g2_buf_1
Cldb lbit 0 5f
Cldr lrdy 0 5f

.options method=gear reltol=1e-4
.save i(Vdd)
.tran 10n 4u

.control
set num_threads=1
* taken from a transient, since a failed operating point would leave the latches undecided
run
meas tran idd_avg avg i(Vdd) from=3u to=4u
let idd_ua = -1e6*idd_avg
print idd_ua
.endc
.end
