* chw_buf_8, hand-written for tests: two stages, wire 1 fF on A
.subckt chw_buf_8 A X VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
X1 n1 A VDD VDD sg13_lv_pmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X2 X n1 VSS VSS sg13_lv_nmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X3 X n1 VDD VDD sg13_lv_pmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u pre_layout=0
Cw0 A VSS 0.4f
Cw1 A n1 0.6f
Cw2 X VDD 1f
.ends chw_buf_8
