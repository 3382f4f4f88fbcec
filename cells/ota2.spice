.subckt ota2 vdd vss inp inn outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b rst rstb

* INPUT PAIR
Xtail tail vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=13.92p ad=13.92p ps=100.6u pd=100.6u $ 80 uA, 8 bias units, so ota2 follows the d2 step while x1 settles
Xin1 f1 inp tail tail sg13_lv_pmos w=52u l=0.26u ng=6 as=15.08p ad=15.08p ps=107.5u pd=107.5u $ gm/ID about 17, well tied to the tail for headroom at ss_cold
Xin2 f2 inn tail tail sg13_lv_pmos w=52u l=0.26u ng=6 as=15.08p ad=15.08p ps=107.5u pd=107.5u $ same

* FOLDED CASCODE
Xsink1 f1 ctrl vss vss sg13_lv_nmos w=24u l=1u ng=2 as=6.96p ad=6.96p ps=49.16u pd=49.16u $ 80 uA, all of it under common-mode control, the replica n4's two 12 um fingers
Xsink2 f2 ctrl vss vss sg13_lv_nmos w=24u l=1u ng=2 as=6.96p ad=6.96p ps=49.16u pd=49.16u $ same
Xnc1 outn gb1 f1 vss sg13_lv_nmos w=9.2u l=0.26u ng=4 as=2.668p ad=2.668p ps=20.72u pd=20.72u $ gain-boosted, L=0.26 keeps the gate light for the booster
Xnc2 outp gb2 f2 vss sg13_lv_nmos w=9.2u l=0.26u ng=4 as=2.668p ad=2.668p ps=20.72u pd=20.72u $ same
Xpc1 outn vbpc s1 vdd sg13_lv_pmos w=22u l=0.26u ng=4 as=6.38p ad=6.38p ps=46.32u pd=46.32u $ bias unit density
Xpc2 outp vbpc s2 vdd sg13_lv_pmos w=22u l=0.26u ng=4 as=6.38p ad=6.38p ps=46.32u pd=46.32u $ same
Xtop1 s1 vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.96p ad=6.96p ps=50.32u pd=50.32u $ 40 uA
Xtop2 s2 vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.96p ad=6.96p ps=50.32u pd=50.32u $ same

* CASCODE BOOSTERS
Xbt1 bs1 vbp vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ 1 uA tail
Xba1 bq1 f1 bs1 bs1 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ weak inversion, holds the fold node at vbnc
Xbb1 bm1 vbnc bs1 bs1 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same
Xbn1 bm1 bm1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ mirror load, L=1 for gain
Xbo1 bq1 bm1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xsf1 vss bq1 gb1 gb1 sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ level shift up to the cascode gate, low VSG
Xcb1 bq1 vss cap_cmim w=3.65u l=3.65u $ sets the booster unity gain near 60 MHz, under the main loop's
Xsi1 gb1 vbp vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ 1.5 uA, follower pole well above the booster's unity gain
Xbt2 bs2 vbp vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ same
Xba2 bq2 f2 bs2 bs2 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same
Xbb2 bm2 vbnc bs2 bs2 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same
Xbn2 bm2 bm2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xbo2 bq2 bm2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xsf2 vss bq2 gb2 gb2 sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same
Xcb2 bq2 vss cap_cmim w=3.65u l=3.65u $ same
Xsi2 gb2 vbp vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ same

* COMMON-MODE FEEDBACK
Xcc1 cmfb outp cap_cmim w=6.32u l=6.32u $ sense, 60 fF
Xcc2 cmfb outn cap_cmim w=6.32u l=6.32u $ same
Xcs1 bp ap cap_cmim w=8.16u l=8.16u $ refresh, 100 fF: the charge that the drawn wiring leaves on ap, an, bp and bn moves x2's common mode by its ratio to this; with 1 um switches, 100 in place of 20 fF slowed the d2 step
Xcs2 bn an cap_cmim w=8.16u l=8.16u $ same
Xs1an ap p1 vcm vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ refresh path: with 1 um the 100 fF plate stood 33 mV off vcm at the end of phi1 at ss_cold
Xs1ap ap p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ pair of the above
Xs2an an p1 vcm vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ same
Xs2ap an p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ pair of the above
Xs1b bp p1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ plate near 0.4 V, NMOS is enough
Xs2b bn p1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xs3an ap p2 outp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ with 1 um the plate lagged the output by up to 56 mV at the end of phi2 at ss_cold
Xs3ap ap p2b outp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ pair of the above
Xs4an an p2 outn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ same
Xs4ap an p2b outn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ pair of the above
Xs3b bp p2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as Xs1b; twice the width changed x2's common mode by under 0.4 mV at ss_cold
Xs4b bn p2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same
Xrs cmfb rstb ctrl vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ on while running, 0.3 ns with the sinks' gates

* RESET
Xr1 ctrl rst vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ controlled sinks at their nominal bias
Xr2 cmfb rst vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sense plates at vbn
Xr3n outp rst vcm vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ outputs to vcm against the sinks' imbalance at vbn, 71 mV off at ss_cold with 2 um
Xr3p outp rstb vcm vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ pair of the above
Xr4n outn rst vcm vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ same
Xr4p outn rstb vcm vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ pair of the above
.ends ota2
