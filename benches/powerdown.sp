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
XMout ibm mref vbs vbs sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vbm ibm ibias 0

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
.save i(Vdd) i(Vcms) i(Vrps) i(Vrns) i(Vips) i(Vins) i(Vbm) i(Vclk) i(Ven) i(Vslow)
.tran 10n 4u

.control
set num_threads=1
* taken from a transient, since a failed operating point would leave the latches undecided
run
* Every pin of the modulator: the supply, vcm, both references, both inputs, ibias (through the bench mirror's
* ammeter), clk, enable and slow. Each pin's share is the magnitude of its mean current, and idd_ua, the row's
* figure, is their sum.
meas tran vdd_avg avg i(Vdd) from=3u to=4u
meas tran vcm_avg avg i(Vcms) from=3u to=4u
meas tran vrefp_avg avg i(Vrps) from=3u to=4u
meas tran vrefn_avg avg i(Vrns) from=3u to=4u
meas tran vinp_avg avg i(Vips) from=3u to=4u
meas tran vinn_avg avg i(Vins) from=3u to=4u
meas tran ibias_avg avg i(Vbm) from=3u to=4u
meas tran clk_avg avg i(Vclk) from=3u to=4u
meas tran enable_avg avg i(Ven) from=3u to=4u
meas tran slow_avg avg i(Vslow) from=3u to=4u
let vdd_ua = 1e6*abs(vdd_avg)
let vcm_ua = 1e6*abs(vcm_avg)
let vrefp_ua = 1e6*abs(vrefp_avg)
let vrefn_ua = 1e6*abs(vrefn_avg)
let vinp_ua = 1e6*abs(vinp_avg)
let vinn_ua = 1e6*abs(vinn_avg)
let ibias_ua = 1e6*abs(ibias_avg)
let clk_ua = 1e6*abs(clk_avg)
let enable_ua = 1e6*abs(enable_avg)
let slow_ua = 1e6*abs(slow_avg)
let idd_ua = vdd_ua + vcm_ua + vrefp_ua + vrefn_ua + vinp_ua + vinn_ua + ibias_ua + clk_ua + enable_ua + slow_ua
print vdd_ua
print vcm_ua
print vrefp_ua
print vrefn_ua
print vinp_ua
print vinn_ua
print ibias_ua
print clk_ua
print enable_ua
print slow_ua
print idd_ua
.endc
.end
