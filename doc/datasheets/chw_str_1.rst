=========
chw_str_1
=========

Self-timed regenerator, unit driver. Draft datasheet. The layout is drawn, its
extracted figures are given, and the Liberty view exists.


1. Description
==============

chw_str_1 is a self-timed regenerator (STR) for long Metal3 to Metal5 nets. It
has one signal pin, A, which is the net itself. When an edge on A passes the
cell's trip point, the cell drives A towards the new level for one pulse of
fixed length and then releases it. Between edges both drivers are off and the
net is held by its own driver, as with the kit's ``sg13g2_sighold``.

The circuit is the STR of Section II of the document "Self-Timed Regenerators
for High-Speed and Low-Power On-Chip Global Interconnect", ported to SG13G2
with ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at 1.2 V. Section 3 gives the
reconstruction and the changes made in the port.

On SG13G2 Metal3 the cell does not speed up the lines that were studied. With
one cell at mid-line and sg13g2_inv_4 driving, the far end of every line of
0.5 to 5 mm switches later than on the bare line (Section 5, row
``speedup_pct``), and the edge at the cell is shortened only on the longer
lines (Section 6). It is kept as a studied cell, and it must not be used as a
repeater in its present form.


2. Pins
=======

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - A
     - inout
     - The net. The cell senses it and drives it during a pulse.
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - ground
     - 0 V


3. Circuit
==========

3.1 Reconstruction
------------------

The text copy of the document has no Fig. 2, so the circuit is rebuilt from
the text of its Section II.B, which names every device. B is a NAND of A and
D, and C is a NOR of A and D. P3 pulls A up while B is low, and N6 pulls A
down while C is high. D is the state node. With A low, D is high, so only the
rising half is armed. A rising edge on A pulls B low through N1 and N2, and
after the odd chain N3 pulls D low, which returns B high and arms the falling
half. The falling edge works the same way through P4, P5, C, N6 and P6.

The devices of the two halves are listed below. Widths are in um at
L = 0.13 um, and ng is the finger count of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 10 10 38

   * - Device
     - Drain
     - Gate
     - Source
     - W
     - ng
     - Role
   * - P1
     - B
     - A
     - VDD
     - 1.68
     - 2
     - holds B high while A is low
   * - N1
     - B
     - A
     - n1
     - 0.75
     - 1
     - rising-edge detector
   * - N2
     - n1
     - D
     - VSS
     - 1.12
     - 2
     - enables rising detection
   * - P2
     - B
     - DL
     - VDD
     - 1.00
     - 1
     - ends the B pulse
   * - P3
     - A
     - B
     - VDD
     - 2.24
     - 2
     - pull-up driver
   * - N3
     - D
     - BQ
     - VSS
     - 1.11
     - 2
     - sets D low after the rising pulse
   * - N4
     - C
     - A
     - VSS
     - 1.70
     - 2
     - holds C low while A is high
   * - P4
     - C
     - A
     - p4
     - 1.12
     - 1
     - falling-edge detector
   * - P5
     - p4
     - D
     - VDD
     - 1.69
     - 2
     - enables falling detection
   * - N5
     - C
     - DL
     - VSS
     - 0.80
     - 1
     - ends the C pulse
   * - N6
     - A
     - C
     - VSS
     - 1.12
     - 2
     - pull-down driver
   * - P6
     - D
     - CQ
     - VDD
     - 1.68
     - 2
     - sets D high after the falling pulse

The pulse chains, the keeper and the late copy are listed below, with the
names of the schematic. Each chain is one inverter, skewed towards the edge
that starts its pulse, so it is still an odd chain. The B stage has the strong
PMOS and the C stage the strong NMOS. Two cross-coupled inverters keep D
between pulses, and two inverters on D itself make the late copy DL.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 10 10 38

   * - Device
     - Drain
     - Gate
     - Source
     - W
     - ng
     - Role
   * - MPB1
     - BQ
     - B
     - VDD
     - 0.60
     - 1
     - B chain, raises BQ when B falls
   * - MNB1
     - BQ
     - B
     - VSS
     - 0.30
     - 1
     - B chain, lowers BQ when B returns high
   * - MPC1
     - CQ
     - C
     - VDD
     - 0.30
     - 1
     - C chain, raises CQ when C returns low
   * - MNC1
     - CQ
     - C
     - VSS
     - 0.45
     - 1
     - C chain, lowers CQ when C rises
   * - MPK1
     - DN
     - D
     - VDD
     - 0.15
     - 1
     - keeper, first inverter
   * - MNK1
     - DN
     - D
     - VSS
     - 0.15
     - 1
     - keeper, first inverter
   * - MPK2
     - D
     - DN
     - VDD
     - 0.15
     - 1
     - keeper, second inverter
   * - MNK2
     - D
     - DN
     - VSS
     - 0.15
     - 1
     - keeper, second inverter
   * - MPL1
     - DL1
     - D
     - VDD
     - 0.90
     - 2
     - late copy, first inverter
   * - MNL1
     - DL1
     - D
     - VSS
     - 0.45
     - 1
     - late copy, first inverter
   * - MPL2
     - DL
     - DL1
     - VDD
     - 1.12
     - 2
     - late copy, second inverter
   * - MNL2
     - DL
     - DL1
     - VSS
     - 0.56
     - 1
     - late copy, second inverter

The cell has 24 devices. Nets B, C, D, n1 and p4 keep these names in the
schematic, so that benches can probe them.

3.2 Sizing of the pulse loop
----------------------------

The front end (N1, N2, P3, P4, P5 and N6) comes from the first sizing sweep on
the schematic (Section 7), and P1 and N4 are sized for the threshold margin of
Section 4. The rest of the pulse loop (N3, P6, P2,
N5, the chains and the late copy) was sized again on a stand-in that carries
the wiring of the last layout. The first layout put about 10 fF of wire on D
and about 6 fF on DL. That wiring doubled the delay of the near-minimum loop
stages and stretched the pulse past 600 ps at ss after extraction (Section 5,
landed columns). Sized with the wiring in the loop, each chain is one skewed
stage where the first circuit had three, and N3, P6, P2, N5 and the late copy
are widened to drive the wiring. The reason for each size is given beside the
device in the schematic.

Each PMOS of the late copy is folded in two fingers, so that the gate contact
of D and the DL track stay clear of the P diffusion. With one finger the group
of the late copy was unsat at every width. The NMOS of the B chain is 0.30 um
and not 0.15 um, so that its group keeps the plain contact pitch.

The stand-in, the points that were run and the chosen sizes are given in "STR
loop sizing on the wired stand-in", Sections 4 and 5. The second pass of that
study ran every point again on the wiring of the drawn cells and kept the
chosen sizes, so the cells were not drawn a third time.

3.3 Changes to the document's circuit
-------------------------------------

The port differs from the document in the four points below.

1. P2 and N5 are gated by DL, a copy of D delayed by two inverters on D
   itself, and not by D. With D on their gates, P2, N1 and N2 all conduct
   while D falls with A high, and P5, P4 and N5 while D rises with A low. On
   a scratch copy of both STR schematics at the sizes of the first sweep, with
   P2 and N5 gated by D and the late copy removed, ``signoff sim
   signoff/central.toml str_overlap --schematic`` read 2.0 to 9.5 uA against
   the 1 uA limit. With DL the extracted cells read at most 0.020 uA
   (Section 5, and the chw_str_2 datasheet, Section 4). The fault
   ``str_late_copy_dropped`` of ``signoff/central.toml`` keeps that case, and
   the central run on commit ee2f859 catches it in ``str_overlap_up`` at
   3.62 uA (tt).
2. SG13G2 has no low-Vt device, so N1 and P4 are ordinary ``sg13_lv``
   devices and the detection speed is set by sizing alone.
3. P1 and N4 are not weak. P1 is 2.2 times as wide as N1 and N4 1.5 times
   as wide as P4, so that the input threshold of the B gate lies above that
   of the C gate by a margin that device mismatch does not close (Section 4).
   Where the margin closes, both halves fire for A between the two
   thresholds, and the cell oscillates under a steady injection.
4. The ratio N2/N1 = P5/P4 is 1.5, not 1:5. The text copy may have lost a
   decimal point there. The first sizing sweep supports 1.5, but only by
   1.0 % in delay score.


3.4 Layout
----------

The layout is 40 sites (19.20 um) wide on the kit's CoreSite, against
5 sites for sg13g2_buf_2, the kit buffer of the nearest driver width. chwgen
solves it as the five stage groups below, each placed and routed by a z3 model
of its own, and a second small z3 problem sets the order and flips of the
groups. The keeper and the late copy, two groups until the engine repair, are
one solve: merged they need 12 sites against 5 and 8 abutted, and the solve
stays inside the 20 M target of a stage group ("STR partition study",
Section 3). The groups abut at whole sites and share no
diffusion, so the width is the sum of the group widths and is optimal only
within this partition. The groups are listed from left to right, and none is
mirrored. The solver effort is the rlimit of all checks of one solve on one
core in incremental mode, from ``make cells`` at commit c3ef229.

.. list-table::
   :header-rows: 1
   :widths: 20 50 12 18

   * - Group
     - Devices
     - Sites
     - rlimit (M)
   * - ``str1_chain_b``
     - the chain stage from B and N3
     - 5
     - 0.86
   * - ``str1_rise``
     - P1, N1, N2, P2 and the driver P3
     - 9
     - 4.57
   * - ``str1_keeper_late``
     - the weak keeper on D and the late copy DL
     - 12
     - 6.89
   * - ``str1_fall``
     - N4, P4, P5, N5 and the driver N6
     - 9
     - 4.64
   * - ``str1_chain_c``
     - the chain stage from C and P6
     - 5
     - 0.93

The keeper's 0.15 um fingers hold its group at the widened contact pitch of
0.57 um, and every other group is at 0.51 um. The order problem used 0.012 M.
Each STR was to be at least 20 % narrower than its six groups abutted, which
for this cell is at most 32 sites. The narrowest partition within the effort
targets is 40, and the pending list holds the miss (``plan:chwgen:str_partition``).

The nets between groups run on Metal1 tracks fixed for the whole cell (D at
2.10 um, A at 1.68 um, DL at 2.52 um, and B and C at 1.26 um), and the order
problem checks that they meet at every boundary. B, C, D, DL, n1, p4 and every
other inner net carry a Metal1 text label in the top cell, so that benches can
probe them. Only A, VDD and VSS are pins in the LEF, and A is ``INOUT``.


4. Operation
============

The figures below are from the line bench ``str_line`` in ``signoff run
signoff/central.toml`` (signoff 1.6c) on the extracted netlist of the layouts
of commit c3ef229, with the cell at the middle of the line and sg13g2_inv_4
driving. The trip point is the level of A when B crosses 50 % on a rising
edge, and when C crosses 50 % on a falling edge. Because B must also discharge
the gate of P3, it lies far above the DC threshold of the B gate. The pulse
width covers both edges, isolated and 2 ns apart.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Line
     - Corner
     - Trip point, rising (V)
     - Trip point, falling (V)
     - Pulse width (ps)
   * - 0.5 mm
     - tt
     - 1.084
     - 0.042
     - 265.2 to 266.7
   * - 2 mm
     - tt
     - 0.895
     - 0.244
     - 275.4 to 277.9
   * - 5 mm
     - tt
     - 0.767
     - 0.410
     - 296.7 to 300.1
   * - 0.5 mm
     - ss
     - 0.995
     - 0.031
     - 432.7 to 434.8
   * - 2 mm
     - ss
     - 0.838
     - 0.185
     - 447.5 to 452.9
   * - 5 mm
     - ss
     - 0.721
     - 0.334
     - 481.1 to 488.8

The DC thresholds of the two gates are read with A and D forced, at B or C at
half VDD, by the bench of row ``str_dc_hold_mismatch`` (chase-wire
specification, Section 2.2), at ss alone, where they lie closest. On the
extracted cell with nominal devices they are 0.565 V (B gate) and 0.500 V
(C gate), so the B gate trips 65.2 mV above the C gate and there is no band of
A in which both halves fire. With the kit's mismatch models the margin over 40
samples is 65.8 mV with a sigma of 8.5 mV, and the least is 46.5 mV. The three
samples of least margin give at most one D edge at every steady current from
5 uA under to 20 uA over their trip currents, at both held levels (Section 5).
These figures are from ``signoff sim signoff/central.toml str_dc_mismatch
--corner ss`` on commit 51b2abf, whose layouts are those of commit c3ef229.


5. Specification rows
=====================

The rows of chase-wire specification, Section 2, are run at both corners on
the netlist that signoff extracts. The landed columns come from ``signoff run
signoff/central.toml`` (signoff 1.6c) on the layouts of commit 136ec76, before
the loop was sized again. The extracted columns come from the same command on
the layouts of commit c3ef229. The table gives the worst value of each row over
its lines, levels and polarities, and for ``str_boost`` and
``str_boost_settled`` the value of each driver.

.. list-table::
   :header-rows: 1
   :widths: 14 14 11 11 14 14 22

   * - Row
     - Limit
     - Landed, tt
     - Landed, ss
     - Extracted, tt
     - Extracted, ss
     - Result
   * - str_pulse
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - str_width
     - 40 to 600 ps
     - 477 to 543
     - 798 to 899
     - 265.2 to 300.1
     - 432.7 to 488.8
     - met, 111.2 ps under the limit at ss
   * - str_rate
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - str_drive
     - below 1
     - 1.251
     - 1.241
     - 1.266
     - 1.256
     - unmet, out of reach
   * - str_overlap_up
     - at most 1 uA
     - 0.0005
     - 0.0016
     - 0.0059
     - 0.0040
     - met
   * - str_overlap_dn
     - at most 1 uA
     - 0.0032
     - 0.0058
     - 0.016
     - 0.0118
     - met
   * - str_boost
     - at least 10 uA
     - no row
     - no row
     - P3 142.3, N6 108.1
     - P3 71.8, N6 48.1
     - met
   * - str_boost_settled
     - at most 1 uA
     - no row
     - no row
     - P3 0.00009, N6 0.00002
     - P3 0.00065, N6 0.00016
     - met
   * - str_noise_hold
     - at most 10 % of VDD
     - 0.0006
     - 0.0012
     - 0.00046
     - 0.00084
     - met
   * - str_noise_d
     - at most 10 % of VDD
     - 0.0022
     - 0.021
     - 0.0018
     - 0.0194
     - met
   * - str_dc_hold
     - at most 1 D edge
     - 1
     - 1
     - 1
     - 1
     - met
   * - str_dc_hold_mismatch
     - at most 1 D edge
     - no row
     - no row
     - not run (ss alone)
     - 1
     - met
   * - str_upset
     - at most 10 % of VDD
     - 0.0060
     - 0.015
     - 0.0059
     - 0.0146
     - met
   * - speedup_pct
     - printed
     - -14.1 to -2.6
     - -15.0 to -2.4
     - -15.74 to -2.72
     - -16.71 to -2.56
     - slower than the bare line

``str_width`` is met at both corners since the loop was sized on the wired
stand-in (Section 3.2).

``str_drive`` is unmet and out of reach. On the 0.5 and 2 mm lines the cell
fires only after most of the bare line's edge has passed, so its own
capacitance slows the edge more than its pulse speeds it. The row carries
``out_of_reach`` in ``signoff/central.toml`` with the records of three
measured attempts. They are the loop sizing search on the stand-in and on the
drawn cells, a lag-free detector at mid-rail on the extracted cell, and two
and four times the drivers on the extracted cell and on that detector. No
attempt on the real cell met the row. Section 6 gives what the detector
reaches. The row is listed in the pending list.

``str_boost`` and ``str_boost_settled`` read the channel currents of P3 and N6
on the 2 mm line, with each driver found by its drain and source. In
``str_dc_hold`` the worst count of 1 is the single D edge when the injection
pushes A past the trip point, and no step gave a second edge. The largest move
of A between neighbouring steps was 17.8 mV in the same run.


6. Line length
==============

The STR line length study ran the extracted cell at mid-line on lines of 0.5,
1, 2, 3 and 5 mm, driven by sg13g2_inv_4, at both corners
(``python3 benches/str/length_study.py`` on commit f0069ea, 24 ngspice runs),
with P1 and N4 at 1.20 um; it has not been run again at the present sizes.
A line counts as sped at the cell when the 20 to 80 % edge time ratio is below
1 on both edges, and as faster at the far end when the mean of the rise and
fall delays is below that of the bare line. The shortest such lines are listed
below ("STR line length study", Section 4).

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Edge sped, cell
     - Far-end delay cut, cell
     - Edge sped, lag-free detector
     - Far-end delay cut, lag-free detector
   * - tt
     - 3 mm
     - none up to 5 mm
     - 1 mm
     - 5 mm
   * - ss
     - 5 mm
     - none up to 5 mm
     - 1 mm
     - 5 mm

The lag-free detector keeps every device and wire of the extracted cell, so A
carries the real load, but switches P3 and N6 as A crosses mid-rail and holds
them for the cell's own pulse width. Mid-rail is the earliest point at which
both halves can fire, because the B gate must trip above the C gate. On the
0.5 mm line the detector still gives edge time ratios of 0.986 (rise) and
1.037 (fall) at tt and 1.002 and 1.058 at ss. It comes under 1 there on both
edges at both corners with two or four times the drivers. The same drivers on
the real cell make the 0.5 mm line worse, at 1.28 to 1.36.


7. Line study of the first sizes
================================

The figures of this section are of the earlier sizes, with three-stage chains
and the narrower loop, on the schematic. They have not been run again on the
resized cells. The front end comes from the sweep in ``benches/str_sizing/``
(run ``python3 benches/str_sizing/sweep.py --workers 4`` on commit 6378dcb plus
the working tree, 2052 ngspice runs). Its report gives the grid, the checks and
every figure. The best lines of each kind from its Section 6 are listed below,
as the mean of rise and fall delay from the driver input to the receiver
output, in ps.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 16 26 20

   * - Length
     - Corner
     - Bare, inv_4
     - Bare, inv_8
     - chw_str_1, best count
     - Kit repeaters, best
   * - 2 mm
     - tt
     - 228
     - 170
     - 175 (1 STR, inv_8)
     - 177
   * - 2 mm
     - ss
     - 329
     - 227
     - 233 (1 STR, inv_8)
     - 230
   * - 5 mm
     - tt
     - 720
     - 616
     - 608 (5 STR, inv_8)
     - 466
   * - 5 mm
     - ss
     - 906
     - 711
     - 722 (1 STR, inv_8)
     - 606

At these sizes chw_str_1 beat the best bare line only at 5 mm and tt, by
1.3 %, and lost to the kit's inverter repeaters at 5 mm by 30 % (tt) and 19 %
(ss). The best sizes lay at the smallest driver and detector of the grid,
which points towards no STR at all. The document's gains were found in 90 nm
on top-metal wires that it models as RLC lines (its Section III), while a
minimum-width Metal3 line of 515 ohm/mm is an RC line.


8. Use
======

The Liberty view follows the kit's ``sg13g2_sighold``. Pin A is ``inout`` with
no function, and the cell is ``dont_use`` and ``dont_touch`` (chase-wire
architecture, Section 5.1), so static timing sees it only as a load on the
net. The area is 72.58 um2. The figures of the view are listed below, from
``make views`` on commit c3ef229, which characterises the extracted cell. The
energy is the internal energy per edge on A over the seven input transitions
of the table (0.0186 to 2.51 ns). ``checks/str_liberty.py``, which compares
the leakage states and energies with a second ngspice run, passes on the view
at both corners.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt (1.20 V, 25 C)
     - ss (1.08 V, 125 C)
   * - Capacitance of A (fF)
     - 13.00
     - 12.82
   * - Leakage, A high (pW)
     - 453.5
     - 2433
   * - Leakage, A low (pW)
     - 466.9
     - 2905
   * - Energy per rising edge (fJ)
     - 48.0 to 117.6
     - 38.7 to 96.4
   * - Energy per falling edge (fJ)
     - 66.8 to 75.6
     - 54.1 to 56.7

The weakest kit driver that held a net with this cell against a steady 1 mA
injection through 0.5 mm of Metal3, with at most one D edge, was sg13g2_inv_1
at both corners, on the schematic at the earlier sizes ("STR sizing sweep",
Section 5). It has not been found again for the resized cell.
