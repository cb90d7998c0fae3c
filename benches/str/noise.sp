* STR pulse noise: A and D error 3 ns after a 1 mA, 200 ps injection into A
.include $ROOT/benches/lib/metal3_ladder.sp

* cell 1 is chw_str_1 and 2 is chw_str_2; held 0 holds A low and 1 high
.param cell = 1
.param held = 0
.param sign = 1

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

* ---- injection, 1 mA per volt of shape ----
VSHAPE shape 0 PULSE(0 {sign} 1n 20p 20p 180p 100n)
GINJ   0 a shape 0 1m

* start D in the state that matches A
* The keeper is symmetric, so a free operating point can settle D at mid-rail.
.ic v(xdut.d)={vdd*(1-held)}

.tran 5p 4.5n

.control
save v(in) v(shape) v(a) v(xdut.d)
run
set wr_singlescale
set wr_vecnames
wrdata noise.dat v(in) v(shape) v(a) v(xdut.d)
.endc
