* SWITCH CELLS
* PSP gives narrow NMOS fingers and wide PMOS fingers a higher threshold, so NMOS fingers are 20 um and PMOS 10 to 12 um
* (a 60 um PMOS at L=0.13 has the same on-resistance in 12 um fingers as in 10 um ones, and 11 to 27% more in 15 um)

.subckt switch_tg a b on onb vdd vss
* 1 pF paths near vcm: 0.94 kohm worst at ss_cold, tau 1.44 ns with the 500 ohm source
XMN a on b vss sg13_lv_nmos w=60u l=0.13u ng=3 as=13.6p ad=13.6p ps=82.7u pd=82.7u
XMP a onb b vdd sg13_lv_pmos w=60u l=0.13u ng=5 as=12.2p ad=12.2p ps=94.5u pd=94.5u
.ends switch_tg

.subckt switch_tg_small a b on onb vdd vss
* 0.05 to 0.5 pF paths, about one sixth of switch_tg
XMN a on b vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMP a onb b vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
.ends switch_tg_small

.subckt switch_n a b on vss
* summing-node side at about 0.3 V, where a lone NMOS has 0.5 V of overdrive even at ss_cold
XMN a on b vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u
.ends switch_n

.subckt switch_n_small a b on vss
* adder and second-integrator plates at 0.3 V, 0.05 to 0.5 pF
XMN a on b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends switch_n_small

.subckt switch_p a b onb vdd
* DAC plate to vrefp, 0.4 V below the supply, where a lone PMOS has 0.35 V of overdrive at ss_cold
XMP a onb b vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.9p ad=7.9p ps=61.6u pd=61.6u
.ends switch_p
