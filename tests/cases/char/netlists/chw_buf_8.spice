* chw_buf_8 with a port that is not the cell's
.subckt chw_buf_8 A Z VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends chw_buf_8
