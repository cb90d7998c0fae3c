========================
chase-wire specification
========================

This specification holds the rows against which the chase-wire cells are
judged. Every figure below is a limit or a bench setting of the specification,
and none is a measured result.


1. Corners
==========

Every row runs at the two corners below, which are the kit's own, unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
   * - typical
     - tt
     - 1.20 V
     - 25 C
   * - slow
     - ss
     - 1.08 V
     - 125 C

The rows run on the netlist that ``signoff extract`` writes.


2. Self-timed regenerator
=========================

The rows below are benches of ``signoff/central.toml`` and run on both STR
cells at both corners, except ``str_dc_hold_mismatch`` (slow corner).

2.1 Bench conditions
--------------------

Every ladder is a Metal3 line built from the tech LEF's Metal3 figures through
the generated header, and sg13g2_inv_4 drives its near end. The benches use the
setups below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Setup
     - Conditions
   * - line bench
     - The cell sits at the middle of a ladder of 0.5, 2 or 5 mm, sg13g2_inv_1
       receives the far end, and every row on the line bench runs on all
       three lengths. The same line without the cell is the bare line. Two
       isolated edges are 6 ns apart. Pulses of B and C are counted together
       after each edge on A.
   * - close edges
     - Edges on A follow each other 2 ns apart.
   * - noise bench
     - A is held by sg13g2_inv_4 through 0.5 mm of ladder. Every injection is
       run with both polarities at both held levels.
   * - pulse injection
     - A current of 1 mA for 200 ps into A, with 20 ps edges. Errors are read
       3 ns after the injection reaches half its height.
   * - steady injection
     - A steady current into A from 0 to 1 mA.
   * - mismatch
     - The noise bench with the kit's mismatch sections of the corner's
       process, 40 samples of each cell with fixed seeds, at the slow corner.
   * - upset
     - D is clamped to the wrong rail through 10 ohm for 2 ns on the noise
       bench with no injection, then released. The error is read 3 ns after
       the release.
   * - device current
     - The PSP channel current (``ids``) of a named device, which the bench
       finds in the netlist by its terminal nets (P2 is the PMOS from VDD to B
       gated by D). P3 and N6 are found by drain and source alone (the only
       PMOS from A to VDD and the only NMOS from A to VSS), so that a driver
       whose gate is cut off its pulse node is still found.

2.2 Rows
--------

The rows below apply to chw_str_1 and chw_str_2. Pulse widths run from 50 % to
50 %, and edge times from 20 % to 80 %.

.. list-table::
   :header-rows: 1
   :widths: 17 40 17 26

   * - Row
     - Bench figure
     - Limit
     - Meaning
   * - str_pulse
     - pulses per edge on the line bench
     - exactly 1
     - one driver pulse for each edge on A, and none after it
   * - str_width
     - width of the B low pulse and of the C high pulse on the line bench
     - 40 to 600 ps
     - the odd chain sets the width of the driver pulse
   * - str_rate
     - pulses per edge on the line bench with close edges
     - exactly 1
     - the cell re-arms in time for a 250 MHz clock net
   * - str_drive
     - edge time of A at the cell divided by that of the bare line
     - below 1
     - P3 and N6 drive A
   * - str_overlap_up
     - least device current of P2, N1 and N2 at the worst instant
     - at most 1 uA
     - P2, N1 and N2 never conduct together
   * - str_overlap_dn
     - least device current of P5, P4 and N5 at the worst instant
     - at most 1 uA
     - P5, P4 and N5 never conduct together
   * - str_boost
     - peak device current of P3 after A rises and of N6 after A falls, on
       the 2 mm line bench
     - at least 10 uA
     - each driver follows its pulse node and is not stuck off
   * - str_boost_settled
     - device current of P3 and of N6 3 ns after the opposite edge, on the
       2 mm line bench
     - at most 1 uA
     - each driver is off between its pulses and is not left half on
   * - str_noise_hold
     - error of A 3 ns after a pulse injection on the noise bench
     - at most 10 % of VDD
     - A returns to the level its driver holds
   * - str_noise_d
     - error of D at the same instant
     - at most 10 % of VDD
     - D returns to the state that matches A
   * - str_dc_hold
     - D edges during a steady injection on the noise bench, worst count over
       all current steps
     - at most 1
     - the cell does not oscillate under DC noise
   * - str_dc_hold_mismatch
     - D edges during a steady injection on the noise bench with mismatch,
       worst count over the current steps and the chosen samples
     - at most 1
     - the cell does not oscillate under DC noise on any chip
   * - str_upset
     - error of D 3 ns after D is forced to the wrong state
     - at most 10 % of VDD
     - P6 or N3 restores D
   * - speedup_pct
     - line delay with one cell at mid-line against none
     - printed
     - gates nothing

In ``str_dc_hold``, neighbouring current steps must move the settled A by at
most 20 mV. Each step starts from the settled held state and is held for
10 ns. A D edge is a swing of D through both 40 % and 60 % of VDD.

In ``str_dc_hold_mismatch``, a threshold run of each sample reads the input
thresholds of the B gate (D forced high) and of the C gate (D forced low) with
A forced and swept, at B or C at half VDD, and the trip current of each held
level with D forced. The three samples of each cell with the least margin
between the two thresholds are then held at both levels, at steady currents
from 5 uA under to 20 uA over the trip current, 0.5 uA apart up to 6 uA over
it and 1 uA apart beyond, each for 41 ns with D started in the state that
matches A. A D edge is counted as in ``str_dc_hold``. The row binds at the
slow corner, where the two thresholds lie closest.

A line-test point at which any STR gives more than one pulse after an edge is
rejected.

The row ``str_drive`` cannot be met on the 0.5 and 2 mm lines by any sizing of
this circuit, because the cell fires only after most of the bare line's edge
has passed. It stays as written and is marked out of reach with the records
of three measured attempts (the loop sizing search, a lag-free detector at
mid-rail, and two and four times the drivers). The STR line length study,
Section 4, gives the shortest line on which each cell speeds the edge and the
shortest on which it cuts the far-end delay.

The clean drivers peak at 52 to 331 uA in ``signoff run signoff/central.toml``
on commit ee2f859, and with node B cut the floating P3 gate leaves P3 conducting
3.2 to 4.7 uA 3 ns after the opposite edge in a run of the same benches on the
cut layout of that commit, so the 10 uA
floor and the 1 uA ceiling of ``str_boost`` and ``str_boost_settled`` lie far
from both.


3. Transparent repeater
=======================

These rows are not built yet and are held in the pending list as
``plan:bench:tr_rows``, ``plan:bench:tr_window_held`` and
``plan:bench:tr_drive``.

The rows below apply to chw_tr_1 and use the setups of Section 2.1.

.. list-table::
   :header-rows: 1
   :widths: 17 40 17 26

   * - Row
     - Bench figure
     - Limit
     - Meaning
   * - tr_window
     - channel current of the stack that drove the edge, read 1 ns after each
       edge while a source holds A 10 % of VDD away from the rail it was
       driven to, at both levels
     - at most 1 uA
     - the output has gone to high impedance
   * - tr_drive
     - edge time of A at the cell divided by that of the bare line, for both
       edges, with single and with close edges
     - below 1
     - the stacks drive A before the window closes
   * - tr_noise_hold
     - error of A 3 ns after a pulse injection on the noise bench
     - at most 10 % of VDD
     - the line returns to the held level
   * - tr_dc_hold
     - A edges during a steady injection on the noise bench
     - at most 1
     - the cell does not oscillate under DC noise


4. Clock buffer
===============

This row is not built yet and is held in the pending list as
``plan:bench:clkbuf_dcd``.

The row compares chw_clkbuf_8 with sg13g2_buf_8. Both cells are extracted and
simulated with the same input slew and the same load, and delays run from 50 %
of the input to 50 % of the output.

.. list-table::
   :header-rows: 1
   :widths: 17 40 17 26

   * - Row
     - Bench figure
     - Limit
     - Meaning
   * - clkbuf_dcd
     - absolute difference between rise delay and fall delay of chw_clkbuf_8
     - below that of sg13g2_buf_8 at the typical corner, printed at the slow
       corner
     - the clock buffer distorts the duty cycle less than the kit buffer


5. Timing view
==============

This requirement is not built yet and is held in the pending list as
``plan:timing:str_net_delay``.

Static timing sees the STR and TR only as the capacitance of pin A, so the net
delay it computes is not the delay of a net that carries one of them. The
library must therefore supply the items below.

* An early and a late delay of a net with each STR and TR cell, for each line
  length of the line bench (Section 2.1) and for each corner, taken from the
  line benches.
* An OpenSTA script that assigns these delays to the nets that carry the
  cells, with a test of its own.
* A statement in the datasheet of each STR and TR cell that timing of a net
  which carries the cell must use this script.


6. Pin access
=============

Every signal pin is drawn on Metal1 and must offer Via1 landing points on the
Metal2 grid, each with legal Metal1 and Metal2 enclosures against every other
shape of the cell. The landings required are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Metal2 grid
     - Landings per pin
   * - the block's phase
     - at least 2
   * - every phase of a 0.48 um grid against the cell, in 5 nm steps
     - at least 1

chwgen holds this rule in its routing problem, and ``checks/pin_access.py``
checks it on each written cell. The block's phase is the one that MAKE_TRACKS
sets in the routed block: Metal2 tracks on the site grid, so phase 0 against a
cell placed on a site in either orientation (``--phase-nm 0``, the default).
``checks/block_tracks.py`` compares the routed block's Metal2 grid with the
header in ``make block``.


7. Inverters and buffers
========================

The inverters and buffers keep the output-stage widths of the kit cells they
are compared with. A buffer's first stage is sized so that no delay of the
buffer is longer than the kit cell's. The row below compares the cell's
characterised tables with those of the kit cell characterised the same way,
from the netlist that ``signoff extract`` writes for it.

.. list-table::
   :header-rows: 1
   :widths: 17 40 17 26

   * - Row
     - Figure
     - Limit
     - Meaning
   * - buf_delay
     - cell_rise and cell_fall of chw_buf_8 against sg13g2_buf_8 at every
       point of the kit cell's 7 by 7 tables, at both corners
     - at most 1
     - the buffer is never slower than the kit buffer it replaces

chw_buf_8's first stage has three fingers of 1.12 um PMOS and 0.74 um NMOS.
1.12 um is the widest PMOS finger that the row template holds (NW.c), a fourth
finger does not fit in the 13 sites of sg13g2_buf_8, and a wider NMOS alone
speeds the rising output but slows the falling one. At these widths the row is
met only with a short n1 net, so the layout keeps the trunks of inner nets as
short as its width allows.

The Liberty of the inverters and buffers must give the delay of a whole path
of kit and chw cells, as OpenSTA computes it, within 5 % or 2 ps of ngspice.
The path bench drives each path from sg13g2_buf_2, whose input is a straight
ramp with an 80 ps 20 to 80 % time, and measures from the output of
sg13g2_buf_2 to the end of the path, at 50 %, for a rising and a falling edge.
The kit cells are taken from the kit's SPICE netlist and read with the kit's
Liberty of the same corner. Each wire is a capacitor to ground, given to
OpenSTA by ``set_load``. The paths are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Path
     - Cells and loads
   * - chain
     - six chw_inv_4 in series, each output with 40 fF of wire and one
       sg13g2_inv_4
   * - buf_inv
     - chw_buf_8 into 150 fF and three sg13g2_inv_4, then chw_inv_4 into
       40 fF and two sg13g2_inv_4
   * - inv_stage
     - the chw_inv_4 stage of buf_inv alone, from the output of chw_buf_8

Every path is longer than 40 ps in ngspice, so that 5 % is the wider of the
two bounds. The row is judged on the worst path and edge. The same paths built
of kit cells alone (sg13g2_inv_4 and sg13g2_buf_8) and read with the kit's
Liberty are printed beside it as the bench's own reference.

.. list-table::
   :header-rows: 1
   :widths: 17 40 17 26

   * - Row
     - Figure
     - Limit
     - Meaning
   * - sta_path
     - OpenSTA's path delay against ngspice's, worst path and edge, in
       per cent of ngspice
     - -5 to 5 %
     - static timing with the shipped Liberty gives the delay of real paths
