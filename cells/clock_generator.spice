* GATES
.subckt clock_generator_inv a y vdd vss wn=0.5u wp=1u l=0.13u ng=1
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng={ng} as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng={ng} as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
.ends clock_generator_inv

.subckt clock_generator_inv_gated a y vp vn vdd vss wn=0.5u wp=1u ng=1
XMn y a vn vss sg13_lv_nmos w={wn} l=0.13u ng={ng} as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMp y a vp vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
.ends clock_generator_inv_gated

.subckt clock_generator_nand2 a b y vdd vss wn=1u wp=1u
XMna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
.ends clock_generator_nand2

.subckt clock_generator_nor2 a b y vdd vss wn=0.5u wp=2u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
XMpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
.ends clock_generator_nor2

.subckt clock_generator_nor3 a b c y vdd vss wn=0.5u wp=3u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.3e-6*wn} ad={0.3e-6*wn} ps={wn+0.6e-6} pd={wn+0.6e-6} $ set per instance
XMpc m1 c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
XMpb m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
XMpa y a m2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.3e-6*wp} ad={0.3e-6*wp} ps={wp+0.6e-6} pd={wp+0.6e-6} $ set per instance
.ends clock_generator_nor3

* Transparent while en is high. rst high clears q, and must only be raised while the latch is opaque.
.subckt clock_generator_latch d en enb rst q vdd vss
XMip1 ip1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ only a few fF to write
XMip2 xb enb ip1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ only a few fF to write
XMin2 xb en in1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ only a few fF to write
XMin1 in1 d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ only a few fF to write
XMop1 op1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ series pair drives three gates
XMop2 q xb op1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ series pair drives three gates
XMon1 q xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ drives three gates
XMon2 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ static clear only
XMfp1 fp1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u $ weak keeper
XMfp2 xb en fp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u $ weak keeper
XMfn2 xb enb fn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u $ weak keeper
XMfn1 fn1 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u $ weak keeper
.ends clock_generator_latch

.subckt clock_generator vdd vss clk enable v vb p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db e2 e2d e2db o2 o2d o2db chop chopb strobe fbp fbpb fbn fbnb

* INPUT BUFFERS
Xckb clk ckb vdd vss clock_generator_inv wn=1u wp=2u $ restores the 200 ps input edge
Xck ckb ck vdd vss clock_generator_inv wn=1u wp=2u $ drives one NOR input
Xsleep enable sleep vdd vss clock_generator_inv wn=1u wp=2u $ header gates, static
Xwake sleep wake vdd vss clock_generator_inv wn=1u wp=0.5u $ low threshold, waits for the header
Xenb wake enb vdd vss clock_generator_inv wn=0.5u wp=1u $ static, two NOR inputs and a latch clear

* POWER GATES
* Every output that is low while disabled has its pull-up behind a header, and every output that is high has its
* pull-down behind a footer, so the device that holds the output stays on and each leaking one is stacked.
* Xwake switches only once sleep is well below mid-supply, so the rails are up before enb releases the logic.
XMhead vddo sleep vdd vdd sg13_lv_pmos w=200u l=0.3u ng=20 as=60p ad=60p ps=212u pd=212u $ L for on/off ratio, rising edges 5 to 11% slower than with twice the width at ss_cold
XMheadp vddp sleep vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1 as=3p ad=3p ps=10.6u pd=10.6u $ buses only, kept off the driver rail
XMfoot vsso wake vss vss sg13_lv_nmos w=30u l=0.13u ng=2 as=9p ad=9p ps=31.2u pd=31.2u $ complement pull-downs, 31 um in all, under half of them at once
XMfootp vssp wake vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=5.6u pd=5.6u $ quiet rail for the driver inputs

* DECISION WHILE DISABLED
* The comparator's SR latch holds its state with both inputs low, so powered down it has a third, balanced state
* that draws crowbar current. Clearing v while disabled leaves it one state, low, and the DAC selects with it.
XMvclr v sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ overrides the latch's series pull-up

* NON-OVERLAP
* Each phase waits for the other's delayed output at its load, so every switch of one phase is open before any of the other closes.
Xa1 ckb p2d enb a1 vdd vss clock_generator_nor3 wn=0.5u wp=3u $ three series PMOS, rise near fall
Xa2 ck p1d enb a2 vdd vss clock_generator_nor3 wn=0.5u wp=3u $ matches Xa1

* PHASE 1
Xn1 a1 n1 vdd vss clock_generator_inv wn=1u wp=2u $ fanout four from the NOR
Xbus1 n1 pi1 vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ internal bus, about 20 fF
Xp1n pi1 p1n vdd vssp vdd vss clock_generator_inv_gated wn=0.6u wp=2u $ same stage count as the NAND selects
Xp1 p1n p1 vddo vss vdd vss clock_generator_inv_gated wn=4u wp=6.4u ng=2 $ 0.21 pF through the header, falls well ahead of p1d
Xp1b pi1 p1b vdd vsso vdd vss clock_generator_inv_gated wn=1.1u wp=2.2u $ 0.11 pF
Xe1n pi1 flag1 e1n vdd vss clock_generator_nand2 wn=0.8u wp=0.8u $ drives one output stage
Xe1 e1n e1 vddo vss vdd vss clock_generator_inv_gated wn=3u wp=4.8u ng=2 $ 0.15 pF through the header, falls like p1
Xo1n pi1 flag1b o1n vdd vss clock_generator_nand2 wn=0.8u wp=0.8u $ drives one output stage
Xo1 o1n o1 vddo vss vdd vss clock_generator_inv_gated wn=3u wp=4.8u ng=2 $ 0.15 pF through the header, falls like p1

* PHASE 1 DELAYED
Xd1a n1 d1a vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.4u $ slow stage, sets the p1d delay
Xd1b d1a n1d vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.4u $ slow stage, sets the p1d delay
Xbus1d n1d pi1d vddp vss vdd vss clock_generator_inv_gated wn=2u wp=4u $ internal bus, about 50 fF
Xp1dn pi1d p1dn vdd vssp vdd vss clock_generator_inv_gated wn=0.7u wp=2.8u $ same stage count as the NAND selects
Xp1d p1dn p1d vddo vss vdd vss clock_generator_inv_gated wn=4.6u wp=7u ng=2 $ 0.27 pF through the header, its fall starts phase 2
Xp1db pi1d p1db vdd vsso vdd vss clock_generator_inv_gated wn=2u wp=4.6u ng=2 $ 0.23 pF
Xe1dn pi1d flag1 e1dn vdd vss clock_generator_nand2 wn=1.2u wp=1.2u $ drives two output stages
Xe1d e1dn e1d vddo vss vdd vss clock_generator_inv_gated wn=2.8u wp=8.8u ng=2 $ 0.28 pF through the header
Xe1dp e1dn e1dp vddp vss vdd vss clock_generator_inv_gated wn=0.6u wp=1.2u $ complement
Xe1db e1dp e1db vdd vsso vdd vss clock_generator_inv_gated wn=2.3u wp=5.8u ng=2 $ 0.23 pF
Xo1dn pi1d flag1b o1dn vdd vss clock_generator_nand2 wn=1.2u wp=1.2u $ drives two output stages
Xo1d o1dn o1d vddo vss vdd vss clock_generator_inv_gated wn=2.8u wp=8.8u ng=2 $ 0.28 pF through the header
Xo1dp o1dn o1dp vddp vss vdd vss clock_generator_inv_gated wn=0.6u wp=1.2u $ complement
Xo1db o1dp o1db vdd vsso vdd vss clock_generator_inv_gated wn=2.3u wp=5.8u ng=2 $ 0.23 pF

* PHASE 2
Xn2 a2 n2 vdd vss clock_generator_inv wn=1u wp=2u $ fanout four from the NOR
Xbus2 n2 pi2 vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ internal bus, about 20 fF
Xp2n pi2 p2n vdd vssp vdd vss clock_generator_inv_gated wn=0.7u wp=2.2u $ same stage count as the NAND selects
Xp2 p2n p2 vddo vss vdd vss clock_generator_inv_gated wn=4.4u wp=7u ng=2 $ 0.22 pF through the header, falls well ahead of p2d
Xp2b pi2 p2b vdd vsso vdd vss clock_generator_inv_gated wn=1.1u wp=2.2u $ 0.11 pF
Xe2n pi2 flag2 e2n vdd vss clock_generator_nand2 wn=0.6u wp=0.6u $ drives one output stage
Xe2 e2n e2 vddo vss vdd vss clock_generator_inv_gated wn=2.2u wp=3.6u $ 0.11 pF through the header, falls like p2
Xo2n pi2 flag2b o2n vdd vss clock_generator_nand2 wn=0.6u wp=0.6u $ drives one output stage
Xo2 o2n o2 vddo vss vdd vss clock_generator_inv_gated wn=2.2u wp=3.6u $ 0.11 pF through the header, falls like p2

* PHASE 2 DELAYED
Xd2a n2 d2a vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.4u $ slow stage, sets the p2d delay
Xd2b d2a n2d vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.4u $ slow stage, sets the p2d delay
Xbus2d n2d pi2d vddp vss vdd vss clock_generator_inv_gated wn=2u wp=4u $ internal bus, about 60 fF
Xp2dn pi2d p2dn vdd vssp vdd vss clock_generator_inv_gated wn=0.3u wp=1.2u $ same stage count as the NAND selects
Xp2d p2dn p2d vddo vss vdd vss clock_generator_inv_gated wn=1.2u wp=1.8u $ 0.06 pF through the header, its fall starts phase 1
Xp2db pi2d p2db vdd vsso vdd vss clock_generator_inv_gated wn=0.5u wp=1.2u $ 0.06 pF
Xe2dn pi2d flag2 e2dn vdd vss clock_generator_nand2 wn=1.4u wp=1.4u $ drives two output stages
Xe2d e2dn e2d vddo vss vdd vss clock_generator_inv_gated wn=2.1u wp=9u ng=2 $ 0.21 pF through the header, fast rise for settling
Xe2dp e2dn e2dp vddp vss vdd vss clock_generator_inv_gated wn=0.8u wp=1.6u $ complement
Xe2db e2dp e2db vdd vsso vdd vss clock_generator_inv_gated wn=3u wp=4.3u $ 0.17 pF, fast fall for settling
Xo2dn pi2d flag2b o2dn vdd vss clock_generator_nand2 wn=1.4u wp=1.4u $ drives two output stages
Xo2d o2dn o2d vddo vss vdd vss clock_generator_inv_gated wn=2.1u wp=9u ng=2 $ 0.21 pF through the header, fast rise for settling
Xo2dp o2dn o2dp vddp vss vdd vss clock_generator_inv_gated wn=0.8u wp=1.6u $ complement
Xo2db o2dp o2db vdd vsso vdd vss clock_generator_inv_gated wn=3u wp=4.3u $ 0.17 pF, fast fall for settling

* DAC SELECTS
* The reference switches pass a 0.8 V step into the first integrator. At ss_hot its settling error is a quarter
* lower with edges of 0.13 ns here than with 0.4 ns, so these drivers are sized well past their load.
Xfpn pi2d v fpn vdd vss clock_generator_nand2 wn=3u wp=1u $ fast fall, light load on the latch
Xfbp fpn fbp vddo vss vdd vss clock_generator_inv_gated wn=1.2u wp=13u $ 0.08 pF through the header, 0.13 ns rise at ss_hot
Xfpp fpn fpp vddp vss vdd vss clock_generator_inv_gated wn=2u wp=4u $ complement
Xfbpb fpp fbpb vdd vsso vdd vss clock_generator_inv_gated wn=5.4u wp=2.5u $ 0.10 pF, 0.13 ns fall at ss_hot
Xfnn pi2d vb fnn vdd vss clock_generator_nand2 wn=3u wp=1u $ fast fall, light load on the latch
Xfbn fnn fbn vddo vss vdd vss clock_generator_inv_gated wn=1.2u wp=13u $ 0.08 pF through the header, 0.13 ns rise at ss_hot
Xfnp fnn fnp vddp vss vdd vss clock_generator_inv_gated wn=2u wp=4u $ complement
Xfbnb fnp fbnb vdd vsso vdd vss clock_generator_inv_gated wn=5.4u wp=2.5u $ 0.10 pF, 0.13 ns fall at ss_hot

* EVEN AND ODD FLAG
* flag1 is written while p2 and p2d are both high and gates phase 1. flag2 follows it while both are low, in the gap before phi1, and gates phase 2 and the chopper.
Xmenb pi2 pi2d menb vdd vss clock_generator_nand2 wn=0.5u wp=0.5u $ small latch clock
Xmen menb men vdd vss clock_generator_inv wn=0.5u wp=1u $ small latch clock
Xsen pi2 pi2d sen vdd vss clock_generator_nor2 wn=0.5u wp=1u $ small latch clock
Xsenb sen senb vdd vss clock_generator_inv wn=0.5u wp=1u $ small latch clock
Xflag1 flag2b men menb enb flag1 vdd vss clock_generator_latch
Xflag1b flag1 flag1b vdd vss clock_generator_inv wn=1u wp=2u $ two NAND inputs
Xflag2 flag1 sen senb vss flag2 vdd vss clock_generator_latch
Xflag2b flag2 flag2b vdd vss clock_generator_inv wn=1.5u wp=3u $ three NAND inputs and the chop driver
Xchop flag2b chop vddo vss vdd vss clock_generator_inv_gated wn=4.4u wp=11.4u ng=2 $ 0.44 pF of ota1 chopper gates through the header
Xchopb flag2 chopb vdd vsso vdd vss clock_generator_inv_gated wn=4.4u wp=8.8u ng=2 $ 0.44 pF

* STROBE
* Eleven long-channel inverters hold the strobe about 3 ns after p1. Each stage drives only the next one, so every
* gate input in the delay sees an edge of 0.3 to 0.6 ns. A slow ramp from a capacitor into the NOR here stalled
* ngspice's time step as the strobe rose.
Xsd1 pi1 sd1 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ 0.27 ns a stage at tt
Xsd2 sd1 sd2 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd3 sd2 sd3 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd4 sd3 sd4 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd5 sd4 sd5 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd6 sd5 sd6 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd7 sd6 sd7 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd8 sd7 sd8 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd9 sd8 sd9 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd10 sd9 sd10 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsd11 sd10 sd11 vdd vss clock_generator_inv wn=0.3u wp=1.1u l=0.68u $ delay stage
Xsn sd11 n1 sn vdd vss clock_generator_nor2 wn=0.5u wp=1u $ strobe falls with n1, rises after the delay
Xs1 sn s1 vdd vss clock_generator_inv wn=0.5u wp=1u $ buffer
Xs2 s1 strobe vddo vss vdd vss clock_generator_inv_gated wn=1u wp=2.5u $ comparator strobe inverter plus wire, through the header

.ends clock_generator
