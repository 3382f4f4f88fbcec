.subckt cell d g s b top bot
X1 d g s b sg13_lv_pmos ad=0.8p pd=4.8u as=0.5p ps=2.5u w=2u l=0.5u pre_layout=0
X2 s g d b sg13_lv_pmos ad=0.8p pd=4.8u as=0.5p ps=2.5u w=2u l=0.5u pre_layout=0
X3 d g s b sg13_lv_pmos ad=0.8p pd=4.8u as=0.5p ps=2.5u w=2u l=0.5u pre_layout=0
X4 d s s b sg13_lv_pmos ad=0.8p pd=4.8u as=0.5p ps=2.5u w=2u l=0.5u pre_layout=0
X5 d g s b sg13_lv_pmos ad=0.8p pd=4.8u as=0.5p ps=2.5u w=2u l=1u pre_layout=0
X6 d g s b sg13_lv_pmos ad=1.2p pd=6.8u as=0.75p ps=3.5u w=3u l=0.5u pre_layout=0
X7 top bot cap_cmim l=5u w=5u
X8 b b cap_cmim l=5u w=5u
X9 s g d b sg13_lv_pmos ad=0.8p pd=4.8u as=0.5p ps=2.5u w=2u l=1u pre_layout=0
Cw0 d g 1.5e-15
Cw1 s b 2e-16
.ends cell
