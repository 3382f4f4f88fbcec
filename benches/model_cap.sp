model cap: integrating capacitor of the first integrator at the corner, capacitance from its AC current
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2 vcm=0.6

* DEVICE
* 51.58 um square, the largest plate, so its own mismatch draw stays near 0.02%
Vdrive drive 0 dc {vcm} ac 1
XCint drive 0 cap_cmim w=51.58u l=51.58u

.control
set num_threads=1
ac lin 1 1meg 1meg
let cint_f = imag(-i(vdrive)) / (2 * pi * 1meg)
echo "cint_f = $&cint_f"
.endc
.end
