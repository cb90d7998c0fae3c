=========
chw_str_2
=========

Self-timed regenerator, double driver. Draft datasheet. The layout is drawn,
its extracted figures are given, and the Liberty view exists.


1. Description
==============

chw_str_2 is the circuit of chw_str_1 with twice the driver and detector
width. The chw_str_1 datasheet, Sections 1 to 3, gives its operation, the
reconstruction of the document's Fig. 2, the sizing of the pulse loop and the
changes made in the port. Like chw_str_1 it does not speed up the lines that
were studied, and it must not be used as a repeater in its present form. With
one cell at mid-line and sg13g2_inv_4 driving, the far end of every line of
0.5 to 5 mm switches later than on the bare line (Section 4, row
``speedup_pct``).

The pins are those of chw_str_1 (A inout, VDD, VSS).


2. Circuit
==========

The devices that differ from chw_str_1 are listed below. Widths are in um at
L = 0.13 um, and ng is the finger count of the schematic. Besides the driver
(P3, N6) and the detector (N1, N2, P4, P5), P1 and N4 are widened to hold the
B gate threshold above the C gate threshold by a margin that device mismatch
does not close (Section 3). The doubled N2 and P5 load D, so
N3 and P6 are wider, and so is the strong device of each chain stage that
drives them. P2 and N5 end the pulse on the doubled driver gates, each in one
finger.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 14 12 34

   * - Device
     - chw_str_1 W
     - ng
     - chw_str_2 W
     - ng
     - Role
   * - P1
     - 1.68
     - 2
     - 2.85
     - 3
     - holds B high while A is low
   * - N1
     - 0.75
     - 1
     - 1.50
     - 2
     - rising-edge detector
   * - N2
     - 1.12
     - 2
     - 2.24
     - 4
     - enables rising detection
   * - P2
     - 1.00
     - 1
     - 1.12
     - 1
     - ends the B pulse
   * - P3
     - 2.24
     - 2
     - 4.48
     - 4
     - pull-up driver
   * - N3
     - 1.11
     - 2
     - 1.70
     - 2
     - sets D low after the rising pulse
   * - N4
     - 1.70
     - 2
     - 3.40
     - 4
     - holds C low while A is high
   * - P4
     - 1.12
     - 1
     - 2.24
     - 2
     - falling-edge detector
   * - P5
     - 1.69
     - 2
     - 3.38
     - 4
     - enables falling detection
   * - N5
     - 0.80
     - 1
     - 0.85
     - 1
     - ends the C pulse
   * - N6
     - 1.12
     - 2
     - 2.24
     - 4
     - pull-down driver
   * - P6
     - 1.68
     - 2
     - 2.24
     - 2
     - sets D high after the falling pulse
   * - MPB1
     - 0.60
     - 1
     - 0.90
     - 1
     - B chain, raises BQ when B falls
   * - MNC1
     - 0.45
     - 1
     - 0.60
     - 1
     - C chain, lowers CQ when C rises

The weak device of each chain stage (0.30 um), the keeper and the late copy
are those of chw_str_1. The cell has 24 devices. The loop was sized on the
wired stand-in with chw_str_1 ("STR loop sizing on the wired stand-in",
Sections 4 and 5).


2.1 Layout
----------

The layout is 55 sites (26.40 um) wide on the kit's CoreSite, against
8 sites for sg13g2_buf_4, the kit buffer of the nearest driver width. chwgen
solves it as the six stage groups below, each placed and routed by a z3 model
of its own, and a second small z3 problem sets the order and flips of the
groups. The groups abut at whole sites and share no diffusion, so the width is
the sum of the group widths and is optimal only within this partition. The
groups are listed from left to right, and none is mirrored. The solver effort
is the rlimit of all checks of one solve on one core in incremental mode, from
``make cells`` at commit c3ef229.

.. list-table::
   :header-rows: 1
   :widths: 20 50 12 18

   * - Group
     - Devices
     - Sites
     - rlimit (M)
   * - ``str2_chain_b``
     - the chain stage from B and N3
     - 5
     - 0.91
   * - ``str2_rise``
     - P1, N1, N2, P2 and the driver P3
     - 16
     - 19.23
   * - ``str2_keeper``
     - the weak keeper on D
     - 5
     - 1.33
   * - ``str2_late``
     - the late copy DL
     - 8
     - 1.97
   * - ``str2_fall``
     - N4, P4, P5, N5 and the driver N6
     - 16
     - 9.36
   * - ``str2_chain_c``
     - the chain stage from C and P6
     - 5
     - 0.92

The chain groups are chw_str_2's own, because its chain stages, N3 and P6
differ from those of chw_str_1. Every group stays inside the 20 M target of a
stage group (chase-wire architecture, Section 4.3). ``str2_rise`` spent 21.62 M
before the routing tie-breaks held the placement. No merge of neighbouring
groups narrows the cell within that target, and a merge of the late copy and
the falling detector, 54 sites, costs 251.1 M ("STR partition study", Section 3).
Each STR was to be at least 20 % narrower than its six groups abutted, which
for this cell is at most 44 sites, and the pending list holds the miss
(``plan:chwgen:str_partition``). The keeper is solved at the widened contact pitch of 0.57 um, which its
0.15 um fingers force, and every other group at 0.51 um. The order problem
used 0.017 M.

The nets between groups run on Metal1 tracks fixed for the whole cell (A at
2.52 um, D at 2.10 um, DL at 1.68 um, and B and C at 1.26 um), and the order
problem checks that they meet at every boundary. B, C, D, DL, n1, p4 and every
other inner net carry a Metal1 text label in the top cell, so that benches can
probe them. Only A, VDD and VSS are pins in the LEF, and A is ``INOUT``.


3. Operation
============

The figures below are from the line bench ``str_line`` in ``signoff run
signoff/central.toml`` (signoff 1.6c) on the extracted netlist of the layouts
of commit c3ef229, with the cell at the middle of the line and sg13g2_inv_4
driving. The trip point is the level of A when B (rising) or C (falling)
crosses 50 %. The pulse width covers both edges, isolated and 2 ns apart.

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
     - 1.015
     - 0.109
     - 254.1 to 259.1
   * - 2 mm
     - tt
     - 0.850
     - 0.308
     - 261.0 to 267.9
   * - 5 mm
     - tt
     - 0.742
     - 0.443
     - 274.0 to 282.6
   * - 0.5 mm
     - ss
     - 0.936
     - 0.086
     - 410.9 to 419.6
   * - 2 mm
     - ss
     - 0.796
     - 0.246
     - 423.1 to 433.2
   * - 5 mm
     - ss
     - 0.694
     - 0.370
     - 445.0 to 456.8

The DC thresholds of the two gates are read as for chw_str_1 (chw_str_1
datasheet, Section 4), at ss alone. On the extracted cell with nominal devices
they are 0.559 V (B gate) and 0.500 V (C gate), so the B gate trips 58.35 mV
above the C gate and there is no band of A in which both halves fire. With
the kit's mismatch models the margin over 40 samples is 58.6 mV with a sigma
of 5.8 mV, and the least is 46.6 mV. The three samples of least margin give
at most one D edge at every steady current from 5 uA under to 20 uA over
their trip currents, at both held levels (Section 4). These figures are from
``signoff sim signoff/central.toml str_dc_mismatch --corner ss`` on commit
51b2abf, whose layouts are those of commit c3ef229.


4. Specification rows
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
     - 481 to 524
     - 793 to 870
     - 254.1 to 282.6
     - 410.9 to 456.8
     - met, 143.2 ps under the limit at ss
   * - str_rate
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - str_drive
     - below 1
     - 1.480
     - 1.455
     - 1.5399
     - 1.5121
     - unmet, out of reach
   * - str_overlap_up
     - at most 1 uA
     - 0.0018
     - 0.0038
     - 0.0035
     - 0.0049
     - met
   * - str_overlap_dn
     - at most 1 uA
     - 0.0095
     - 0.016
     - 0.0162
     - 0.0185
     - met
   * - str_boost
     - at least 10 uA
     - no row
     - no row
     - P3 332.9, N6 283.5
     - P3 175.1, N6 137.8
     - met
   * - str_boost_settled
     - at most 1 uA
     - no row
     - no row
     - P3 0.00018, N6 0.00004
     - P3 0.0013, N6 0.00032
     - met
   * - str_noise_hold
     - at most 10 % of VDD
     - 0.0007
     - 0.0015
     - 0.00060
     - 0.00114
     - met
   * - str_noise_d
     - at most 10 % of VDD
     - 0.0060
     - 0.038
     - 0.0052
     - 0.0414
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
     - 0.013
     - 0.034
     - 0.0126
     - 0.0312
     - met
   * - speedup_pct
     - printed
     - -25.0 to -4.7
     - -26.6 to -4.3
     - -29.28 to -5.29
     - -31.04 to -4.92
     - slower than the bare line

``str_width`` is met at both corners since the loop was sized on the wired
stand-in. ``str_drive`` is unmet and out of reach for the reason and with the
three attempts that the chw_str_1 datasheet, Section 5, gives, and it is
listed in the pending list.


5. Line length
==============

The STR line length study ran chw_str_2 as it ran chw_str_1 (chw_str_1
datasheet, Section 6), with P1 and N4 at 2.40 um; it has not been run again at
the present sizes. The shortest lines on which the cell speeds the 20 to
80 % edge at its position and on which it cuts the far-end delay are listed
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

On the 0.5 mm line the lag-free detector still gives edge time ratios of
1.020 (rise) and 1.094 (fall) at tt and 1.013 and 1.099 at ss. It comes under
1 there on both edges only at tt with four times the drivers, and neither
twice nor four times the drivers bring it under 1 at ss. The same drivers on
the real cell make the 0.5 mm line worse, at 1.50 to 1.69.


6. Line study of the first sizes
================================

The figures of this section are of the earlier sizes, with three-stage chains
and the narrower loop, on the schematic. They have not been run again on the
resized cells. The best lines of each kind from "STR sizing sweep", Section 6,
are listed below, as the mean of rise and fall delay from the driver input to
the receiver output, in ps. The run is the one named in the chw_str_1
datasheet, Section 7.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 16 26 20

   * - Length
     - Corner
     - Bare, inv_4
     - Bare, inv_8
     - chw_str_2, best count
     - Kit repeaters, best
   * - 2 mm
     - tt
     - 228
     - 170
     - 179 (1 STR, inv_8)
     - 177
   * - 2 mm
     - ss
     - 329
     - 227
     - 239 (1 STR, inv_8)
     - 230
   * - 5 mm
     - tt
     - 720
     - 616
     - 601 (4 STR, inv_8)
     - 466
   * - 5 mm
     - ss
     - 906
     - 711
     - 731 (1 STR, inv_8)
     - 606

At these sizes chw_str_2 beat the best bare line only at 5 mm and tt, by
2.4 %, and lost to the kit's inverter repeaters at 5 mm by 29 % (tt) and 21 %
(ss).


7. Use
======

The Liberty view follows the kit's ``sg13g2_sighold``, as chw_str_1's does.
Pin A is ``inout`` with no function, and the cell is ``dont_use`` and
``dont_touch``, so static timing sees it only as a load on the net. The area
is 99.79 um2. The figures of the view are listed below, from ``make views`` on
commit c3ef229, which characterises the extracted cell. The energy is the
internal energy per edge on A over the seven input transitions of the table
(0.0186 to 2.51 ns). ``checks/str_liberty.py``, which compares the leakage
states and energies with a second ngspice run, passes on the view at both
corners.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt (1.20 V, 25 C)
     - ss (1.08 V, 125 C)
   * - Capacitance of A (fF)
     - 24.92
     - 24.58
   * - Leakage, A high (pW)
     - 684.1
     - 3644
   * - Leakage, A low (pW)
     - 759.1
     - 5104
   * - Energy per rising edge (fJ)
     - 53.2 to 184.7
     - 42.5 to 147.9
   * - Energy per falling edge (fJ)
     - 93.7 to 112.6
     - 75.6 to 81.7

The weakest kit driver that held a net with this cell against a steady 1 mA
injection through 0.5 mm of Metal3 was sg13g2_inv_1 at both corners, on the
schematic at the earlier sizes ("STR sizing sweep", Section 5). It has not
been found again for the resized cell.
