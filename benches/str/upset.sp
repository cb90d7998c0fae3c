* STR upset: D error 3 ns after D is forced to the wrong state and released
.include $ROOT/benches/lib/metal3_ladder.sp

* cell 1 is chw_str_1 and 2 is chw_str_2; held 0 holds A low and 1 high
.param cell = 1
.param held = 0

* ---- supplies and holding driver ----
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VIN    in    0 {vdd*(1-held)}
XDRIVE line  in VDD VSS sg13g2_inv_4
XWIRE  line  a  m3_0p5mm

* ---- cell on the held line ----
.if (cell == 1)
XDUT   a VDD VSS chw_str_1
.else
XDUT   a VDD VSS chw_str_2
.endif

* ---- D clamped to the wrong level from 0.5 to 2.5 ns ----
VWRONG wrong 0 {vdd*held}
VFORCE force 0 PWL(0 0 0.5n 0 0.52n 1 2.5n 1 2.52n 0)
SFORCE xdut.d wrong force 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12

* start D in the state that matches A
* The keeper is symmetric, so a free operating point can settle D at mid-rail.
.ic v(xdut.d)={vdd*(1-held)}

.tran 5p 6n

.control
save v(in) v(force) v(a) v(xdut.d)
run
set wr_singlescale
set wr_vecnames
wrdata upset.dat v(in) v(force) v(a) v(xdut.d)
.endc
