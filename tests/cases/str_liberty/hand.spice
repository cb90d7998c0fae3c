* small netlist for the hand sums: a P3 finger, one gate on A, three capacitors
.subckt hand A VDD VSS
X0 A b VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X1 b A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
C0 A VSS 5f
C1 A b 1f
C2 d VSS 3f
.ends hand
