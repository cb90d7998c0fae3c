=========
chw_str_2
=========

Self-timed regenerator, double driver. Draft datasheet. The layout is drawn and
its extracted figures are given, and the Liberty view is not made yet.


1. Description
==============

chw_str_2 is the circuit of chw_str_1 with twice the driver and detector
width. The chw_str_1 datasheet, Sections 1 to 3, gives its operation, the
reconstruction of the document's Fig. 2 and the changes made in the port. Like
chw_str_1 it does not speed up the lines that were studied, and it must not be
used as a repeater in its present form. With one cell at mid-line and
sg13g2_inv_4 driving, every line of 0.5 to 5 mm is 2.8 to 17.1 % slower than
the bare line (Section 4).

The pins are those of chw_str_1 (A inout, VDD, VSS).


2. Circuit
==========

The devices that differ from chw_str_1 are listed below. Widths are in um at
L = 0.13 um, and ng is the finger count of the schematic. Besides the driver
(P3, N6) and the detector (N1, N2, P4, P5), P1 and N4 are doubled to keep the
B gate threshold above the C gate threshold, and P2 and N5 are doubled to end
the pulse on the doubled driver gate in about the same time.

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
     - 1.20
     - 2
     - 2.40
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
     - 0.30
     - 1
     - 0.60
     - 1
     - ends the B pulse
   * - P3
     - 2.24
     - 2
     - 4.48
     - 4
     - pull-up driver
   * - N4
     - 1.20
     - 2
     - 2.40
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
     - 0.20
     - 1
     - 0.40
     - 1
     - ends the C pulse
   * - N6
     - 1.12
     - 2
     - 2.24
     - 4
     - pull-down driver

N3, P6, the chains, the keeper and the late copy are those of chw_str_1.


2.1 Layout
----------

The layout is 57 sites (27.36 um) wide on the kit's CoreSite, against
8 sites for sg13g2_buf_4, the kit buffer of the nearest driver width. chwgen
solves it as the six stage groups below, each placed and routed by a z3 model
of its own, and a second small z3 problem sets the order and flips of the
groups. The groups abut at whole sites and share no diffusion, so the width is
the sum of the group widths and is optimal only within this partition. The
groups are listed from left to right, and none is mirrored. The solver effort
is the rlimit of all checks of one solve on one core, from ``make cells`` at commit 136ec76.

.. list-table::
   :header-rows: 1
   :widths: 20 50 12 18

   * - Group
     - Devices
     - Sites
     - rlimit (M)
   * - ``str1_chain_b``
     - the pulse chain from B and N3 (shared with chw_str_1)
     - 8
     - 9.95
   * - ``str2_rise``
     - P1, N1, N2, P2 and the driver P3
     - 15
     - 14.52
   * - ``str2_keeper``
     - the weak keeper on D
     - 5
     - 1.72
   * - ``str2_late``
     - the late copy DL
     - 5
     - 1.29
   * - ``str2_fall``
     - N4, P4, P5, N5 and the driver N6
     - 16
     - 17.52
   * - ``str1_chain_c``
     - the pulse chain from C and P6 (shared with chw_str_1)
     - 8
     - 6.99

The nets between groups run on Metal1 tracks fixed for the whole cell (A at 2.52 um, D at 2.10 um, DL at 1.68 um, and B and C at 1.26 um), and the order
problem checks that they meet at every boundary. B, C, D, DL, n1, p4 and every
other inner net carry a Metal1 text label in the top cell, so that benches can
probe them. Only A, VDD and VSS are pins in the LEF, and A is ``INOUT``.


3. Operation
============

The figures below are from the line bench of ``signoff/central.toml``
(``signoff sim signoff/central.toml str_line --schematic``), with the cell at
the middle of the line and sg13g2_inv_4 driving. The trip point is the level
of A when B (rising) or C (falling) crosses 50 %.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Line
     - Corner
     - Trip point, rising (V)
     - Trip point, falling (V)
     - Pulse width (ps)
     - Edge time ratio
   * - 0.5 mm
     - tt
     - 0.987
     - 0.152
     - 288 to 290
     - 1.32 to 1.34
   * - 2 mm
     - tt
     - 0.815
     - 0.364
     - 294 to 298
     - 0.94 to 0.99
   * - 5 mm
     - tt
     - 0.715
     - 0.484
     - 303 to 312
     - 0.65
   * - 0.5 mm
     - ss
     - 0.910
     - 0.125
     - 461 to 466
     - 1.29 to 1.31
   * - 2 mm
     - ss
     - 0.759
     - 0.303
     - 475 to 477
     - 1.00 to 1.04
   * - 5 mm
     - ss
     - 0.665
     - 0.414
     - 492 to 497
     - 0.73 to 0.75

The DC thresholds of the two gates are 0.612 V (B gate) and 0.572 V (C gate)
at tt, and 0.550 V and 0.517 V at ss (``benches/str_sizing/report.rst``,
Section 5). The B gate trips 41 mV (tt) and 33 mV (ss) above the C gate, so
there is no band of A in which both halves fire. Note that this margin is
small and must be checked again on the extracted cell.

The energy per edge on the 2 mm line at tt is 71.0 fJ in the sweep and
70.3 fJ in a second simulation of this schematic
(``tests/test_str_energy.py``). At ss it is 53.7 fJ (sweep).


4. Specification rows
=====================

The rows of chase-wire specification, Section 2, are run at both corners. The
schematic columns come from ``signoff sim signoff/central.toml BENCH
--schematic`` for each STR bench, and the extracted columns from ``signoff run
signoff/central.toml`` (signoff 1.6c) on the layout of commit 136ec76, where
every row runs on the netlist that signoff extracts. The table gives the worst
value of each row over its lines, levels and polarities.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 12 12 12 20

   * - Row
     - Limit
     - Schematic, tt
     - Schematic, ss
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
     - 288 to 312
     - 461 to 497
     - 481 to 524
     - 793 to 870
     - met on the schematic, missed at ss after extraction
   * - str_rate
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - str_drive
     - below 1
     - 1.338
     - 1.313
     - 1.480
     - 1.455
     - missed on 0.5 and 2 mm
   * - str_overlap_up
     - at most 1 uA
     - 0.0009
     - 0.0020
     - 0.0018
     - 0.0038
     - met
   * - str_overlap_dn
     - at most 1 uA
     - 0.0033
     - 0.0075
     - 0.0095
     - 0.016
     - met
   * - str_noise_hold
     - at most 10 % of VDD
     - 0.0006
     - 0.0012
     - 0.0007
     - 0.0015
     - met
   * - str_noise_d
     - at most 10 % of VDD
     - 0.0031
     - 0.027
     - 0.0060
     - 0.038
     - met
   * - str_dc_hold
     - at most 1 D edge
     - 1
     - 1
     - 1
     - 1
     - met
   * - str_upset
     - at most 10 % of VDD
     - 0.0081
     - 0.019
     - 0.013
     - 0.034
     - met
   * - speedup_pct
     - printed
     - -16.4 to -3.1
     - -17.1 to -2.8
     - -25.0 to -4.7
     - -26.6 to -4.3
     - slower than the bare line

``str_width`` is met on the schematic and at tt, but not at ss after
extraction. chw_str_2 has chw_str_1's chains, late copy, N3 and P6, and a scratch
study of chw_str_1 found that the layout's wiring puts 1.3 to 1.6 fF on each net
of the pulse loop and about 9 fF on D, while the near-minimum devices of the loop
were sized for gate load alone. Only widening every stage of the loop two to
three times brought chw_str_1's width under 600 ps at ss. It is listed as a miss.

On the schematic, at 2 mm the edge time ratio misses only on the falling edge at
ss (1.041).


5. Line study
=============

The best lines of each kind from the sizing sweep's report, Section 6, are
listed below, as the mean of rise and fall delay from the driver input to the
receiver output, in ps. The run is the one named in the chw_str_1 datasheet,
Section 6.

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

chw_str_2 beats the best bare line only at 5 mm and tt, by 2.4 %, and loses to
the kit's inverter repeaters at 5 mm by 29 % (tt) and 21 % (ss). The weakest
kit driver that holds a net with this cell against a steady 1 mA injection
through 0.5 mm of Metal3 is sg13g2_inv_1 at both corners (sweep report,
Section 5).
