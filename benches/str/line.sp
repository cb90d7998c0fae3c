* STR line bench: pulses, pulse widths, edge times and line delays
.include $ROOT/benches/lib/metal3_ladder.sp

* cell under test: 1 is chw_str_1, 2 is chw_str_2
.param cell = 1

* ---- supplies and driver input ----
VDD VDD 0 {vdd}
VSS VSS 0 0
* isolated edges on A at 1 and 7 ns, then close edges 2 ns apart from 13 ns
VIN in 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 7n 0 7.05n {vdd}
+            13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd})

* ---- 0.5 mm ----
xdrive_0p5      near_0p5      in VDD VSS sg13g2_inv_4
xwire_0p5a      near_0p5      mid_0p5      m3_0p25mm
xwire_0p5b      mid_0p5       far_0p5      m3_0p25mm
xreceive_0p5    out_0p5       far_0p5      VDD VSS sg13g2_inv_1
xbdrive_0p5     bare_near_0p5 in VDD VSS sg13g2_inv_4
xbwire_0p5a     bare_near_0p5 bare_mid_0p5 m3_0p25mm
xbwire_0p5b     bare_mid_0p5  bare_far_0p5 m3_0p25mm
xbreceive_0p5   bare_out_0p5  bare_far_0p5 VDD VSS sg13g2_inv_1

* ---- 2 mm ----
xdrive_2        near_2        in VDD VSS sg13g2_inv_4
xwire_2a        near_2        mid_2        m3_1mm
xwire_2b        mid_2         far_2        m3_1mm
xreceive_2      out_2         far_2        VDD VSS sg13g2_inv_1
xbdrive_2       bare_near_2   in VDD VSS sg13g2_inv_4
xbwire_2a       bare_near_2   bare_mid_2   m3_1mm
xbwire_2b       bare_mid_2    bare_far_2   m3_1mm
xbreceive_2     bare_out_2    bare_far_2   VDD VSS sg13g2_inv_1

* ---- 5 mm ----
xdrive_5        near_5        in VDD VSS sg13g2_inv_4
xwire_5a        near_5        mid_5        m3_2p5mm
xwire_5b        mid_5         far_5        m3_2p5mm
xreceive_5      out_5         far_5        VDD VSS sg13g2_inv_1
xbdrive_5       bare_near_5   in VDD VSS sg13g2_inv_4
xbwire_5a       bare_near_5   bare_mid_5   m3_2p5mm
xbwire_5b       bare_mid_5    bare_far_5   m3_2p5mm
xbreceive_5     bare_out_5    bare_far_5   VDD VSS sg13g2_inv_1

* ---- cell at mid-line ----
.if (cell == 1)
xstr_0p5 mid_0p5 VDD VSS chw_str_1
xstr_2   mid_2   VDD VSS chw_str_1
xstr_5   mid_5   VDD VSS chw_str_1
.else
xstr_0p5 mid_0p5 VDD VSS chw_str_2
xstr_2   mid_2   VDD VSS chw_str_2
xstr_5   mid_5   VDD VSS chw_str_2
.endif

.tran 5p 21n

.control
save v(in)
+ v(mid_0p5) v(far_0p5) v(bare_mid_0p5) v(bare_far_0p5) v(xstr_0p5.b) v(xstr_0p5.c)
+ v(mid_2)   v(far_2)   v(bare_mid_2)   v(bare_far_2)   v(xstr_2.b)   v(xstr_2.c)
+ v(mid_5)   v(far_5)   v(bare_mid_5)   v(bare_far_5)   v(xstr_5.b)   v(xstr_5.c)
run
set wr_singlescale
set wr_vecnames
wrdata line.txt v(in)
+ v(mid_0p5) v(far_0p5) v(bare_mid_0p5) v(bare_far_0p5) v(xstr_0p5.b) v(xstr_0p5.c)
+ v(mid_2)   v(far_2)   v(bare_mid_2)   v(bare_far_2)   v(xstr_2.b)   v(xstr_2.c)
+ v(mid_5)   v(far_5)   v(bare_mid_5)   v(bare_far_5)   v(xstr_5.b)   v(xstr_5.c)
.endc
