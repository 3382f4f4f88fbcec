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
Xsleep enable sleep vdd vss clock_generator_inv wn=1u wp=2u $ 1.8 pF of header gate, static
Xwake sleep wake vdd vss clock_generator_inv wn=1u wp=0.5u $ low threshold, waits for the header
Xenb wake enb vdd vss clock_generator_inv wn=0.5u wp=1u $ static, two NOR inputs and a latch clear

* POWER GATES
* Every output that is low while disabled has its pull-up behind a header, and every output that is high has its
* pull-down behind a footer, so the device that holds the output stays on and each leaking one is stacked.
* Xwake switches only once sleep is well below mid-supply, so the rails are up before enb releases the logic.
XMhead vddo sleep vdd vdd sg13_lv_pmos w=400u l=0.3u ng=40 as=120p ad=120p ps=424u pd=424u $ L for on/off ratio, p2 rise within 10% at the ss corners
XMheadp vddp sleep vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2 as=6p ad=6p ps=21.2u pd=21.2u $ buses only, kept off the driver rail
XMfoot vsso wake vss vss sg13_lv_nmos w=60u l=0.13u ng=3 as=18p ad=18p ps=61.8u pd=61.8u $ about four times the complement pull-downs
XMfootp vssp wake vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=10.6u pd=10.6u $ quiet rail for the driver inputs

* NON-OVERLAP
* Each phase waits for the other's delayed output at its load, so every switch of one phase is open before any of the other closes.
Xa1 ckb p2d enb a1 vdd vss clock_generator_nor3 wn=0.5u wp=3u $ three series PMOS, rise near fall
Xa2 ck p1d enb a2 vdd vss clock_generator_nor3 wn=0.5u wp=3u $ matches Xa1

* PHASE 1
Xn1 a1 n1 vdd vss clock_generator_inv wn=1u wp=2u $ fanout four from the NOR
Xbus1 n1 pi1 vddp vss vdd vss clock_generator_inv_gated wn=2u wp=4u $ internal bus, about 20 fF
Xp1n pi1 p1n vdd vssp vdd vss clock_generator_inv_gated wn=2u wp=4u $ same stage count as the NAND selects
Xp1 p1n p1 vddo vss vdd vss clock_generator_inv_gated wn=8u wp=25u ng=4 $ 0.8 pF with 0.35 ns edges at tt, through the header
Xp1b pi1 p1b vdd vsso vdd vss clock_generator_inv_gated wn=2u wp=4u $ 0.2 pF
Xe1n pi1 flag1 e1n vdd vss clock_generator_nand2 wn=1u wp=1u $ drives one output stage
Xe1 e1n e1 vddo vss vdd vss clock_generator_inv_gated wn=3u wp=9.5u ng=2 $ 0.3 pF through the header
Xo1n pi1 flag1b o1n vdd vss clock_generator_nand2 wn=1u wp=1u $ drives one output stage
Xo1 o1n o1 vddo vss vdd vss clock_generator_inv_gated wn=3u wp=9.5u ng=2 $ 0.3 pF through the header

* PHASE 1 DELAYED
Xd1a n1 d1a vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.22u $ slow stage, sets the p1d delay
Xd1b d1a n1d vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.22u $ slow stage, sets the p1d delay
Xbus1d n1d pi1d vddp vss vdd vss clock_generator_inv_gated wn=4u wp=8u $ internal bus, about 50 fF
Xp1dn pi1d p1dn vdd vssp vdd vss clock_generator_inv_gated wn=2u wp=4u $ same stage count as the NAND selects
Xp1d p1dn p1d vddo vss vdd vss clock_generator_inv_gated wn=5u wp=15u ng=2 $ 0.6 pF through the header
Xp1db pi1d p1db vdd vsso vdd vss clock_generator_inv_gated wn=5u wp=12u ng=2 $ 0.6 pF
Xe1dn pi1d flag1 e1dn vdd vss clock_generator_nand2 wn=1.5u wp=1.5u $ drives two output stages
Xe1d e1dn e1d vddo vss vdd vss clock_generator_inv_gated wn=4u wp=12.5u ng=2 $ 0.4 pF through the header
Xe1dp e1dn e1dp vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ complement
Xe1db e1dp e1db vdd vsso vdd vss clock_generator_inv_gated wn=4u wp=10u ng=2 $ 0.4 pF
Xo1dn pi1d flag1b o1dn vdd vss clock_generator_nand2 wn=1.5u wp=1.5u $ drives two output stages
Xo1d o1dn o1d vddo vss vdd vss clock_generator_inv_gated wn=4u wp=12.5u ng=2 $ 0.4 pF through the header
Xo1dp o1dn o1dp vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ complement
Xo1db o1dp o1db vdd vsso vdd vss clock_generator_inv_gated wn=4u wp=10u ng=2 $ 0.4 pF

* PHASE 2
Xn2 a2 n2 vdd vss clock_generator_inv wn=1u wp=2u $ fanout four from the NOR
Xbus2 n2 pi2 vddp vss vdd vss clock_generator_inv_gated wn=2u wp=4u $ internal bus, about 20 fF
Xp2n pi2 p2n vdd vssp vdd vss clock_generator_inv_gated wn=2.5u wp=5u $ same stage count as the NAND selects
Xp2 p2n p2 vddo vss vdd vss clock_generator_inv_gated wn=10u wp=32u ng=4 $ 1.0 pF with 0.35 ns edges at tt, through the header
Xp2b pi2 p2b vdd vsso vdd vss clock_generator_inv_gated wn=2u wp=4u $ 0.2 pF
Xe2n pi2 flag2 e2n vdd vss clock_generator_nand2 wn=1u wp=1u $ drives one output stage
Xe2 e2n e2 vddo vss vdd vss clock_generator_inv_gated wn=3u wp=9.5u ng=2 $ 0.3 pF through the header
Xo2n pi2 flag2b o2n vdd vss clock_generator_nand2 wn=1u wp=1u $ drives one output stage
Xo2 o2n o2 vddo vss vdd vss clock_generator_inv_gated wn=3u wp=9.5u ng=2 $ 0.3 pF through the header

* PHASE 2 DELAYED
Xd2a n2 d2a vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.22u $ slow stage, sets the p2d delay
Xd2b d2a n2d vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.22u $ slow stage, sets the p2d delay
Xbus2d n2d pi2d vddp vss vdd vss clock_generator_inv_gated wn=4u wp=8u $ internal bus, about 60 fF
Xp2dn pi2d p2dn vdd vssp vdd vss clock_generator_inv_gated wn=2u wp=4u $ same stage count as the NAND selects
Xp2d p2dn p2d vddo vss vdd vss clock_generator_inv_gated wn=5u wp=15u ng=2 $ 0.6 pF through the header
Xp2db pi2d p2db vdd vsso vdd vss clock_generator_inv_gated wn=5u wp=12u ng=2 $ 0.6 pF
Xe2dn pi2d flag2 e2dn vdd vss clock_generator_nand2 wn=1.5u wp=1.5u $ drives two output stages
Xe2d e2dn e2d vddo vss vdd vss clock_generator_inv_gated wn=4u wp=12.5u ng=2 $ 0.4 pF through the header
Xe2dp e2dn e2dp vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ complement
Xe2db e2dp e2db vdd vsso vdd vss clock_generator_inv_gated wn=4u wp=10u ng=2 $ 0.4 pF
Xo2dn pi2d flag2b o2dn vdd vss clock_generator_nand2 wn=1.5u wp=1.5u $ drives two output stages
Xo2d o2dn o2d vddo vss vdd vss clock_generator_inv_gated wn=4u wp=12.5u ng=2 $ 0.4 pF through the header
Xo2dp o2dn o2dp vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ complement
Xo2db o2dp o2db vdd vsso vdd vss clock_generator_inv_gated wn=4u wp=10u ng=2 $ 0.4 pF

* DAC SELECTS
Xfpn pi2d v fpn vdd vss clock_generator_nand2 wn=1.5u wp=1.5u $ drives two output stages
Xfbp fpn fbp vddo vss vdd vss clock_generator_inv_gated wn=3u wp=9.5u ng=2 $ 0.3 pF through the header
Xfpp fpn fpp vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ complement
Xfbpb fpp fbpb vdd vsso vdd vss clock_generator_inv_gated wn=3u wp=7.5u ng=2 $ 0.3 pF
Xfnn pi2d vb fnn vdd vss clock_generator_nand2 wn=1.5u wp=1.5u $ drives two output stages
Xfbn fnn fbn vddo vss vdd vss clock_generator_inv_gated wn=3u wp=9.5u ng=2 $ 0.3 pF through the header
Xfnp fnn fnp vddp vss vdd vss clock_generator_inv_gated wn=1u wp=2u $ complement
Xfbnb fnp fbnb vdd vsso vdd vss clock_generator_inv_gated wn=3u wp=7.5u ng=2 $ 0.3 pF

* EVEN AND ODD FLAG
* flag1 is written while p2 and p2d are both high and gates phase 1. flag2 follows it while both are low, in the gap before phi1, and gates phase 2 and the chopper.
Xmenb pi2 pi2d menb vdd vss clock_generator_nand2 wn=0.5u wp=0.5u $ small latch clock
Xmen menb men vdd vss clock_generator_inv wn=0.5u wp=1u $ small latch clock
Xsen pi2 pi2d sen vdd vss clock_generator_nor2 wn=0.5u wp=1u $ small latch clock
Xsenb sen senb vdd vss clock_generator_inv wn=0.5u wp=1u $ small latch clock
Xflag1 flag2b men menb enb flag1 vdd vss clock_generator_latch
Xflag1b flag1 flag1b vdd vss clock_generator_inv wn=1u wp=2u $ two NAND inputs
Xflag2 flag1 sen senb vss flag2 vdd vss clock_generator_latch
Xflag2b flag2 flag2b vdd vss clock_generator_inv wn=1u wp=2u $ three NAND inputs and chop
Xchop flag2b chop vddo vss vdd vss clock_generator_inv_gated wn=2u wp=5u $ 0.2 pF through the header
Xchopb flag2 chopb vdd vsso vdd vss clock_generator_inv_gated wn=2u wp=4u $ 0.2 pF

* STROBE
* A long NMOS discharging a MIM capacitor holds the strobe about 3 ns after p1. An rppd in its place stalled
* ngspice's time step as the strobe rose, in about one run of three.
XMrn rc pi1 vss vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u $ 2.7 ns to the NOR threshold at tt, 1.5 at ff_cold, 3.3 at ss_cold
XMrp rc pi1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ recharges the capacitor well inside phi2
XCs rc vss cap_cmim w=9.2u l=9.2u $ 127 fF
Xsn rc n1 sn vdd vss clock_generator_nor2 wn=0.5u wp=1u $ slow input, small crowbar current
Xs1 sn s1 vdd vss clock_generator_inv wn=0.5u wp=1u $ buffer
Xs2 s1 strobe vddo vss vdd vss clock_generator_inv_gated wn=1u wp=2.5u $ comparator strobe inverter plus wire, through the header

.ends clock_generator
