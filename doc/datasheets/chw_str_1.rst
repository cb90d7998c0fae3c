=========
chw_str_1
=========

Self-timed regenerator, unit driver. Draft datasheet. The layout is drawn and
its extracted figures are given, and the Liberty view is not made yet.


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
one cell at mid-line and sg13g2_inv_4 driving, every line of 0.5 to 5 mm is
1.5 to 9.1 % slower than the bare line (Section 6). It is kept as a studied
cell, and it must not be used as a repeater in its present form.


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

The devices are listed below. Widths are in um at L = 0.13 um, and ng is the
finger count of the schematic.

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
     - 1.20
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
     - 0.30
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
     - 0.74
     - 1
     - sets D low after the rising pulse
   * - N4
     - C
     - A
     - VSS
     - 1.20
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
     - 0.20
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
     - 1.12
     - 1
     - sets D high after the falling pulse

Each half has a chain of three inverters (PMOS 0.30, NMOS 0.15), from B to BQ
and from C to CQ. Two cross-coupled inverters of 0.15 keep D between pulses.
Two inverters (PMOS 0.60, NMOS 0.30) on D make the late copy DL. The cell has
34 devices. Nets B, C, D, n1 and p4 keep these names in the schematic, so that
benches can probe them.

3.2 Changes to the document's circuit
-------------------------------------

The port differs from the document in the four points below.

1. P2 and N5 are gated by DL, a copy of D delayed by two small inverters on D
   itself, and not by D. With D on their gates, P2, N1 and N2 all conduct
   while D falls with A high, and P5, P4 and N5 while D rises with A low. On
   a scratch copy of both STR schematics with P2 and N5 gated by D and the
   late copy removed, ``signoff sim signoff/central.toml str_overlap
   --schematic`` read 2.0 to 9.5 uA against the 1 uA limit, and with DL the
   same bench reads at most 0.016 uA (Section 5). The fault ``str_late_copy_dropped`` of
   ``signoff/central.toml`` keeps that case.
2. SG13G2 has no low-Vt device, so N1 and P4 are ordinary ``sg13_lv``
   devices and the detection speed is set by sizing alone.
3. P1 and N4 are not weak. They are at least as wide as the detectors, so
   that the input threshold of the B gate stays above that of the C gate.
   With weaker P1 and N4 both halves fire for A between the two thresholds,
   and the cell oscillates under a steady injection (Section 4).
4. The ratio N2/N1 = P5/P4 is 1.5, not 1:5. The text copy may have lost a
   decimal point there. The sweep supports 1.5, but only by 1.0 % in delay
   score.


3.3 Layout
----------

The layout is 45 sites (21.60 um) wide on the kit's CoreSite, against
5 sites for sg13g2_buf_2, the kit buffer of the nearest driver width. chwgen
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
     - the pulse chain from B and N3
     - 8
     - 9.95
   * - ``str1_rise``
     - P1, N1, N2, P2 and the driver P3
     - 9
     - 6.57
   * - ``str1_keeper``
     - the weak keeper on D
     - 5
     - 1.70
   * - ``str1_late``
     - the late copy DL
     - 5
     - 1.61
   * - ``str1_fall``
     - N4, P4, P5, N5 and the driver N6
     - 10
     - 6.52
   * - ``str1_chain_c``
     - the pulse chain from C and P6
     - 8
     - 6.99

The nets between groups run on Metal1 tracks fixed for the whole cell (D at 2.10 um, A at 1.68 um, DL at 2.52 um, and B and C at 1.26 um), and the order
problem checks that they meet at every boundary. B, C, D, DL, n1, p4 and every
other inner net carry a Metal1 text label in the top cell, so that benches can
probe them. Only A, VDD and VSS are pins in the LEF, and A is ``INOUT``.


4. Operation
============

The figures below are from the line bench of ``signoff/central.toml``
(``signoff sim signoff/central.toml str_line --schematic``), with the cell at
the middle of the line and sg13g2_inv_4 driving. The trip point is the level
of A when B crosses 50 % on a rising edge, and when C crosses 50 % on a
falling edge. Because B must also discharge the gate of P3, it lies far above
the DC threshold of the B gate.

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
     - 1.031
     - 0.100
     - 260 to 275
     - 1.16 to 1.17
   * - 2 mm
     - tt
     - 0.834
     - 0.335
     - 265 to 282
     - 0.96 to 1.01
   * - 5 mm
     - tt
     - 0.722
     - 0.471
     - 274 to 297
     - 0.72
   * - 0.5 mm
     - ss
     - 0.948
     - 0.080
     - 425 to 442
     - 1.15 to 1.16
   * - 2 mm
     - ss
     - 0.778
     - 0.274
     - 435 to 454
     - 1.01 to 1.04
   * - 5 mm
     - ss
     - 0.674
     - 0.398
     - 451 to 477
     - 0.80 to 0.83

The DC thresholds of the two gates, from a sweep of A with D forced, are
0.610 V (B gate) and 0.574 V (C gate) at tt, and 0.548 V and 0.521 V at ss
(``benches/str_sizing/report.rst``, Section 5). The B gate trips 36 mV (tt)
and 27 mV (ss) above the C gate, so there is no band of A in which both
halves fire. Note that this margin is small. Mismatch and layout parasitics
may close it, and the extracted cell must be checked again.

The energy per edge, from the cell's own supply on the 2 mm line at tt, is
48.7 fJ in the sweep and 48.0 fJ in a second simulation of this schematic
(``tests/test_str_energy.py``). At ss it is 37.1 fJ (sweep).


5. Specification rows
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
     - 260 to 297
     - 425 to 477
     - 477 to 543
     - 798 to 899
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
     - 1.172
     - 1.160
     - 1.251
     - 1.241
     - missed on 0.5 and 2 mm
   * - str_overlap_up
     - at most 1 uA
     - 0.0052
     - 0.0043
     - 0.0005
     - 0.0016
     - met
   * - str_overlap_dn
     - at most 1 uA
     - 0.016
     - 0.013
     - 0.0032
     - 0.0058
     - met
   * - str_noise_hold
     - at most 10 % of VDD
     - 0.0004
     - 0.0006
     - 0.0006
     - 0.0012
     - met
   * - str_noise_d
     - at most 10 % of VDD
     - 0.0016
     - 0.013
     - 0.0022
     - 0.021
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
     - 0.0043
     - 0.010
     - 0.0060
     - 0.015
     - met
   * - speedup_pct
     - printed
     - -8.8 to -1.7
     - -9.1 to -1.5
     - -14.1 to -2.6
     - -15.0 to -2.4
     - slower than the bare line

``str_width`` is met on the schematic and at tt, but not at ss after
extraction. The layout's wiring puts 1.3 to 1.6 fF on each net of the pulse
loop and about 9 fF on D, and the near-minimum chain, late-copy, N3 and P2
devices of the loop were sized for gate load alone. A scratch study found that
only widening every stage of the loop two to three times brings the width under
600 ps at ss. It is listed as a miss.

``str_drive`` is missed because the cell fires late on the shorter lines and
its own capacitance slows the edge more than its pulse speeds it. It is listed
as a miss in the pending list. In ``str_dc_hold`` the worst count of 1 is the
single D edge when the injection pushes A past the trip point, and no step
gave a second edge. The largest move of A between neighbouring steps was
17.8 mV.


6. Line study
=============

The sizes come from the sweep in ``benches/str_sizing/`` (run
``python3 benches/str_sizing/sweep.py --workers 4`` on commit 6378dcb plus the
working tree, 2052 ngspice runs). Its report gives the grid, the checks and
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

chw_str_1 beats the best bare line only at 5 mm and tt, by 1.3 %, and loses
to the kit's inverter repeaters at 5 mm by 30 % (tt) and 19 % (ss). The best
sizes lie at the smallest driver and detector of the grid, which points
towards no STR at all. The document's gains were found in 90 nm on top-metal
wires that it models as RLC lines (its Section III), while a minimum-width
Metal3 line of 515 ohm/mm is an RC line.


7. Use
======

The Liberty view, which is not made yet, will mark the cell ``dont_use`` and
``dont_touch`` (chase-wire architecture, Section 5.1). Static timing will see
it only as a load on the net. The weakest kit driver that holds a net with this cell
against a steady 1 mA injection through 0.5 mm of Metal3, with at most one D
edge, is sg13g2_inv_1 at both corners (sweep report, Section 5).
