* STR DC hold: D edges during a steady injection into A of 0 to 1 mA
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

* ---- injection, 1 mA per volt of shape, level in mA set by the steps ----
VLEVEL level 0 0
VGATE  gate  0 PULSE(0 1 0.1n 0.1n 0.1n 10n 100n)
BSHAPE shape 0 V = {sign} * v(level) * v(gate)
GINJ   0 a shape 0 1m

* start D in the state that matches A
* The keeper is symmetric, so a free operating point can settle D at mid-rail.
.ic v(xdut.d)={vdd*(1-held)}

* trtol=1 keeps the time steps short on the edges of an oscillating D, where
* the default stopped some runs with "timestep too small".
.option noinit trtol=1
.tran 200p 10.2n

* Each step starts from the operating point, the settled held state, and
* its level is set from the last slope to move A by about 15 mV. A move of
* over 20 mV is run again smaller, unless A has not settled or the step is
* already 0.5 uA.
.control
save v(in) v(gate) v(shape) v(a) v(xdut.d)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f dc_hold.dat

let level     = 0
let increment = 0.02
let accepted  = -1
let settled   = 0
let unsettled = 0
while accepted lt 1
  alter vlevel dc = level
  run
  meas tran a_end find v(a) at=10.2n
  meas tran a_swing pp v(a) from=8.2n to=10.2n

  * judge the move from the last step
  let jump   = abs(a_end - settled)
  let quiet  = a_swing le 0.01
  let scale  = 0.015 / (jump + 1e-4)
  let judged = accepted ge 0 and quiet and not unsettled
  if judged and jump gt 0.02 and increment gt 0.0005
    if scale gt 0.5
      let scale = 0.5
    end
    let increment = increment * scale
  else
    wrdata dc_hold.dat v(in) v(gate) v(shape) v(a) v(xdut.d)
    let accepted  = level
    let settled   = a_end
    let unsettled = not quiet
    if judged
      if scale gt 2
        let scale = 2
      end
      if scale lt 0.5
        let scale = 0.5
      end
      let increment = increment * scale
    end
  end

  * next level
  if increment gt 0.05
    let increment = 0.05
  end
  if increment lt 0.0005
    let increment = 0.0005
  end
  let level = accepted + increment
  if level gt 1
    let level = 1
  end
  destroy all
end
.endc
