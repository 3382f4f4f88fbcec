.subckt bias vdd vss ibias enable slow vbp vbpc vbnc vbn vcmi

* CONTROL
Xinven enb enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic inverter, minimum
Xinven2 enb enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ logic inverter, minimum
Xinvsl slowb slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic inverter, minimum
Xinvsl2 slowb slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ logic inverter, minimum

* REFERENCE
Xsw ibias enable ng vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ opens the ibias path, wide for the source's compliance at ss_cold
Xreft ng ng xref vss sg13_lv_nmos w=12u l=0.5u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ self-cascode top, every mirror copies the pair
Xref xref ng vss vss sg13_lv_nmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ 10 uA reference, long for matching
Xslsw ng slow nslow vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ switch, small drop at 7.5 uA
Xrefslt nslow ng xslow vss sg13_lv_nmos w=36u l=0.5u ng=3 as=10.44p ad=10.44p ps=73.74u pd=73.74u $ three more pairs in slow mode, every current to 1/4
Xrefsl xslow ng vss vss sg13_lv_nmos w=9u l=2u ng=3 as=2.61p ad=2.61p ps=19.74u pd=19.74u $ same
Xrefoff ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pull-down when disabled

* CASCODE GATE BIASES
Xn1t vbpc ng x1 vss sg13_lv_nmos w=6u l=0.5u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ 5 uA, copy of the reference pair
Xn1 x1 ng vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ same
Xpcd vbpc vbpc ypc vdd sg13_lv_pmos w=2.75u l=0.26u ng=1 as=0.825p ad=0.825p ps=6.1u pd=6.1u $ cascode density, sets vbpc one VSG below ypc
Xpcb ypc vbpc zpc vdd sg13_lv_pmos w=1u l=1.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ triode, holds PMOS sources at 0.22 V VSD
Xpcb2 zpc vbpc vdd vdd sg13_lv_pmos w=1u l=4.2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ three times the resistance, for a quarter of the current
Xpcbsw zpc slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ shorts pcb2 at full speed
Xp3 ncg vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ 5 uA, half a PMOS unit
Xncd ncg ncg ync vss sg13_lv_nmos w=1.15u l=0.5u ng=1 as=0.345p ad=0.345p ps=2.9u pd=2.9u $ cascode density, one VGS above ync
Xncb ync ncg znc vss sg13_lv_nmos w=1u l=4.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ triode, puts the replica fold node near 0.22 V
Xncb2 znc ncg vss vss sg13_lv_nmos w=1u l=13.2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ three times the resistance, for a quarter of the current
Xncbsw znc slowb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ shorts ncb2 at full speed

* PMOS SOURCE BIAS
Xn2t vbp ng x2 vss sg13_lv_nmos w=12u l=0.5u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ 10 uA, copy of the reference pair
Xn2 x2 ng vss vss sg13_lv_nmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same
Xp2c vbp vbpc yp2 vdd sg13_lv_pmos w=5.5u l=0.26u ng=1 as=1.65p ad=1.65p ps=11.6u pd=11.6u $ replica of the OTA PMOS cascode
Xp2 yp2 vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ PMOS unit, 10 uA, gm/ID about 11

* NMOS SINK BIAS
Xp4 yp4 vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=13.92p ad=13.92p ps=100.6u pd=100.6u $ eight PMOS units, 80 uA, so the sinks' gate error is about 1 mV
Xp4c vbn vbpc yp4 vdd sg13_lv_pmos w=44u l=0.26u ng=8 as=12.76p ad=12.76p ps=92.64u pd=92.64u $ replica of the OTA PMOS cascode
Xn4c vbn ncg vbnc vss sg13_lv_nmos w=18.4u l=0.5u ng=8 as=5.336p ad=5.336p ps=41.44u pd=41.44u $ replica cascode, its source is the fold reference
Xn4 vbnc vbn vss vss sg13_lv_nmos w=24u l=1u ng=2 as=6.96p ad=6.96p ps=49.16u pd=49.16u $ two 12 um fingers, the finger of the OTA sinks; 80 uA, so ota1's nine fingers take 360 uA and ota2's two 80 uA

* INPUT COMMON MODE
Xp5 yp5 vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ PMOS unit, 10 uA
Xp5c vcmi vbpc yp5 vdd sg13_lv_pmos w=5.5u l=0.26u ng=1 as=1.65p ad=1.65p ps=11.6u pd=11.6u $ cascode, steady current over the supply range
Xrcm1 vcmi ycm vss rppd w=0.5u l=48.08u $ 0.25 V at 10 uA
Xrcm2 ycm vss vss rppd w=0.5u l=144.2u $ 0.25 V at 2.5 uA in slow mode
Xrcmsw ycm slowb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ shorts rcm2 at full speed
Xcdec vcmi vss cap_cmim w=51.6u l=51.6u $ 4 pF, a 1 pF plate reset of 10 mV moves vcmi by 2.5 mV

* POWER-DOWN
Xoffbp vbp enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pull-up when disabled
Xoffbpc vbpc enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pull-up when disabled
Xoffbn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pull-down when disabled
Xoffbnc ncg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pull-down when disabled
Xoffref vbnc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pull-down when disabled
.ends bias
