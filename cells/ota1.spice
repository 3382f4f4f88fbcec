.subckt ota1 vdd vss inp inn outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b chop chopb rst rstb

* INPUT CHOPPER
Xci1 inp chop g1 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ passes vcmi, 60 ps with the pair's CGS
Xci2 inn chop g2 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same
Xci3 inp chopb g2 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same
Xci4 inn chopb g1 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same

* INPUT PAIR
Xtail tail vbp vdd vdd sg13_lv_pmos w=211.5u l=0.5u ng=18 as=61.33p ad=61.33p ps=433.4u pd=433.4u $ 345 uA, slew current at ss_hot; 11.75 um fingers, where the PMOS density is within 3% of the 6 um bias unit at every corner
Xin1 f1 g1 tail tail sg13_lv_pmos w=150u l=0.26u ng=12 as=43.5p ad=43.5p ps=307u pd=307u $ gm/ID about 17, well tied to the tail for headroom at ss_cold; 12.5 um fingers, few for the extracted netlist
Xin2 f2 g2 tail tail sg13_lv_pmos w=150u l=0.26u ng=12 as=43.5p ad=43.5p ps=307u pd=307u $ same

* FOLDED CASCODE
Xsink1 f1 ctrl vss vss sg13_lv_nmos w=108u l=1u ng=9 as=31.32p ad=31.32p ps=221.2u pd=221.2u $ 360 uA, all of it under common-mode control; 12 um fingers as in the replica n4, since the NMOS current density of a 12 um finger is 1.32 to 1.58 times that of a 3 um one over the corners
Xsink2 f2 ctrl vss vss sg13_lv_nmos w=108u l=1u ng=9 as=31.32p ad=31.32p ps=221.2u pd=221.2u $ same
Xnc1 d1 gb1 f1 vss sg13_lv_nmos w=41.4u l=0.26u ng=4 as=12.01p ad=12.01p ps=85.12u pd=85.12u $ gain-boosted, L=0.26 keeps the gate light for the booster
Xnc2 d2 gb2 f2 vss sg13_lv_nmos w=41.4u l=0.26u ng=4 as=12.01p ad=12.01p ps=85.12u pd=85.12u $ same
Xpc1 d1 vbpc s1 vdd sg13_lv_pmos w=96u l=0.26u ng=8 as=27.84p ad=27.84p ps=196.6u pd=196.6u $ about the bias unit density, 12 um fingers
Xpc2 d2 vbpc s2 vdd sg13_lv_pmos w=96u l=0.26u ng=8 as=27.84p ad=27.84p ps=196.6u pd=196.6u $ same
Xtop1 s1 vbp vdd vdd sg13_lv_pmos w=114.75u l=0.5u ng=9 as=33.28p ad=33.28p ps=234.7u pd=234.7u $ 187.5 uA, so that with half the tail the fold takes the sinks' 360 uA at vbn; 12.75 um fingers
Xtop2 s2 vbp vdd vdd sg13_lv_pmos w=114.75u l=0.5u ng=9 as=33.28p ad=33.28p ps=234.7u pd=234.7u $ same

* CASCODE BOOSTERS
Xbt1 bs1 vbp vdd vdd sg13_lv_pmos w=1.8u l=0.5u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ 3 uA tail
Xba1 bq1 f1 bs1 bs1 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ weak inversion, holds the fold node at vbnc
Xbb1 bm1 vbnc bs1 bs1 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same
Xbn1 bm1 bm1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ mirror load, L=1 for gain
Xbo1 bq1 bm1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xsf1 vss bq1 gb1 gb1 sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ level shift up to the cascode gate, low VSG
Xcb1 bq1 vss cap_cmim w=5.77u l=5.77u $ sets the booster unity gain near 60 MHz, under the main loop's
Xsi1 gb1 vbp vdd vdd sg13_lv_pmos w=3.6u l=0.5u ng=1 as=1.08p ad=1.08p ps=7.8u pd=7.8u $ 6 uA, keeps the follower pole above the booster's unity gain with the drawn gate wiring
Xbt2 bs2 vbp vdd vdd sg13_lv_pmos w=1.8u l=0.5u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ same
Xba2 bq2 f2 bs2 bs2 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same
Xbb2 bm2 vbnc bs2 bs2 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same
Xbn2 bm2 bm2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xbo2 bq2 bm2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xsf2 vss bq2 gb2 gb2 sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same
Xcb2 bq2 vss cap_cmim w=5.77u l=5.77u $ same
Xsi2 gb2 vbp vdd vdd sg13_lv_pmos w=3.6u l=0.5u ng=1 as=1.08p ad=1.08p ps=7.8u pd=7.8u $ same

* OUTPUT CHOPPER
Xco1n d2 chop outp vss sg13_lv_nmos w=80u l=0.13u ng=4 as=23.2p ad=23.2p ps=162.3u pd=162.3u $ 20 um NMOS and 12 um PMOS fingers, the low-resistance choice at ss_cold
Xco1p d2 chopb outp vdd sg13_lv_pmos w=84u l=0.13u ng=7 as=24.36p ad=24.36p ps=172.1u pd=172.1u $ pair of the above
Xco2n d1 chop outn vss sg13_lv_nmos w=80u l=0.13u ng=4 as=23.2p ad=23.2p ps=162.3u pd=162.3u $ same
Xco2p d1 chopb outn vdd sg13_lv_pmos w=84u l=0.13u ng=7 as=24.36p ad=24.36p ps=172.1u pd=172.1u $ pair of the above
Xco3n d1 chopb outp vss sg13_lv_nmos w=80u l=0.13u ng=4 as=23.2p ad=23.2p ps=162.3u pd=162.3u $ same
Xco3p d1 chop outp vdd sg13_lv_pmos w=84u l=0.13u ng=7 as=24.36p ad=24.36p ps=172.1u pd=172.1u $ pair of the above
Xco4n d2 chopb outn vss sg13_lv_nmos w=80u l=0.13u ng=4 as=23.2p ad=23.2p ps=162.3u pd=162.3u $ same
Xco4p d2 chop outn vdd sg13_lv_pmos w=84u l=0.13u ng=7 as=24.36p ad=24.36p ps=172.1u pd=172.1u $ pair of the above

* COMMON-MODE FEEDBACK
Xcc1 cmfb outp cap_cmim w=10u l=10u $ sense, 150 fF
Xcc2 cmfb outn cap_cmim w=10u l=10u $ same
Xcs1 bp ap cap_cmim w=5.77u l=5.77u $ refresh, 50 fF
Xcs2 bn an cap_cmim w=5.77u l=5.77u $ same
Xs1an ap p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small refresh capacitor, not speed critical
Xs1ap ap p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pair of the above
Xs2an an p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xs2ap an p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pair of the above
Xs1b bp p1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ plate near 0.4 V, NMOS is enough
Xs2b bn p1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xs3an ap p2 outp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ in the output's settling path, fast against the plates' drawn wiring
Xs3ap ap p2b outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ pair of the above
Xs4an an p2 outn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same
Xs4ap an p2b outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ pair of the above
Xs3b bp p2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the phi1 switches: its charge stays on cmfb and sets the output common mode
Xs4b bn p2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xrs cmfb rstb ctrl vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ on while running, 0.3 ns with the sinks' gates

* RESET
Xr1 ctrl rst vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ controlled sinks at their nominal bias
Xr2 cmfb rst vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sense plates at vbn
Xr3n outp rst vcm vss sg13_lv_nmos w=24u l=0.13u ng=2 as=6.96p ad=6.96p ps=50.3u pd=50.3u $ outputs to vcm against the sinks' imbalance at vbn, 116 mV off at ss_cold with 2 um; 12 um fingers
Xr3p outp rstb vcm vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=6.96p ad=6.96p ps=50.3u pd=50.3u $ pair of the above
Xr4n outn rst vcm vss sg13_lv_nmos w=24u l=0.13u ng=2 as=6.96p ad=6.96p ps=50.3u pd=50.3u $ same
Xr4p outn rstb vcm vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=6.96p ad=6.96p ps=50.3u pd=50.3u $ pair of the above
.ends ota1
