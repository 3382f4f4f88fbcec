.subckt comparator vdd vss inp inn strobe q qb

* STROBE INVERTER
XMsn strobeb strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ drives tail and four reset gates
XMsp strobeb strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ tail off within 0.1 ns of strobe falling

* STRONGARM
XMtail tail strobeb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.2p ad=1.2p ps=5.6u pd=5.6u $ keeps the pair sources near vdd at ss_cold
XMinp dn inp tail vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=1.2p ad=1.2p ps=5.6u pd=5.6u $ 2.1 um2 for a few mV of offset
XMinn dp inn tail vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=1.2p ad=1.2p ps=5.6u pd=5.6u $ matches XMinp
XMlpn outn outp dn vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ regeneration gm, small drain load
XMlpp outp outn dp vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matches XMlpn
XMlnn outn outp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=2.1u pd=2.1u $ regeneration gm, short tau at ss_cold
XMlnp outp outn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=2.1u pd=2.1u $ matches XMlnn

* RESET WHILE STROBE LOW
XMrn outn strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ clears 10 fF in well under a phase
XMrp outp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ matches XMrn
XMrdn dn strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ removes the last decision from dn
XMrdp dp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ matches XMrdn

* OUTPUT BUFFERS
* Both StrongARM outputs rise together before they split, so these inverters switch high (about 0.7 vdd) to keep the common-mode rise from reaching the latch.
XMbnn sb outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u $ weak pull-down for a high threshold
XMbpn sb outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ strong pull-up for a high threshold
XMbnp rb outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u $ matches XMbnn, equal load on outn
XMbpp rb outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ matches XMbpn

* SECOND BUFFERS
* The latch state must not load sb and rb, or the last decision shows up as tens of uV of hysteresis.
XMsn2 set sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ isolates sb from the latch state
XMsp2 set sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ drives one NOR input
XMrn2 reset rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ matches XMsn2
XMrp2 reset rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ matches XMsp2

* SR LATCH
XMq1n q reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ clears q within 0.2 ns
XMq2n q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ holds q low
XMq1p qp1 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ series pair, drives two NAND inputs
XMq2p q qb qp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ series pair
XMb1n qb set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ matches XMq1n
XMb2n qb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ matches XMq2n
XMb1p qbp1 set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ matches XMq1p
XMb2p qb q qbp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ matches XMq2p

.ends comparator
