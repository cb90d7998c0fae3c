==============================
chase-wire design review table
==============================

This table follows every finding on the plan (chase-wire architecture) to the
fix the project adopts and to the test or run that exercises it. Round 1 takes
the fifteen findings of chase-wire design review, round 1. Round 2 holds six
cases that came out of a second reading of the plan. Round 3 holds the findings
of chase-wire design review, round 3 (the revised layout engine), as the work
that covers each of them is done. Round 4 holds the findings of chase-wire
design review, round 4 (the STR after extraction, the engine on larger
problems, and the CI order), each with the test or run of the resized STRs
that covers it or the pending row that holds it until a later step.

A finding blocks when a requirement cannot be met, breaks when a check fails or
a planted fault goes uncaught, and degrades when a figure is worse than it
should be. The limits and bench settings are stated in the chase-wire
specification and are not repeated here.


1. Round 1
==========

The round 1 findings are listed below. Where a part is not built yet, the last
column names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A solve of the whole cell with three ranked objectives runs past any
       resource limit that CI can afford, and the STR is the largest case.
     - blocks
     - The width is the objective, and the pitch is tied after it. chwgen
       solves one model of placement and routing per width, from the lower
       bound up (round 3, finding 16). Each cell has one resource limit from
       ``cells/limits.txt`` for all of its checks, and no time limit. The STR
       is to be solved as stage groups.
     - ``tests/test_chwgen.py`` requires a non-zero exit naming the cell, the
       stage and the status on unknown, on a spent limit and on unsat at the
       greatest width. The solve records go to ``build/solve/CELL/``. The STR
       cells are solved as stage groups (round 3, finding 18).
   * - 2
     - With columns at a fixed contacted pitch, every contact sits exactly at
       the contact-to-gate spacing whatever the model says. Dropping
       ``poly_cont_space`` then changes nothing and the planted fault goes
       uncaught.
     - breaks
     - The contact-to-gate space is a solver variable over a small set of
       candidates (literals ``cs_N``), and it sets the contacted pitch. Named
       rules bound it, and ``poly_cont_space`` is one of them. The left margin
       ``xl`` is a solver variable too.
     - In the faults run of ``signoff run signoff/central.toml``, the fault
       ``poly_cont_dropped`` makes chwgen solve chw_inv_4 again at 4 sites and
       a 340 nm pitch, and the kit deck reports the new item
       ``chw_inv_4/Cnt.f``. The faults check credits a new item only when no
       item of the clean run broke off, so the fault was open until the STR
       layouts landed (round 3, finding 17). With them drawn, the central run
       on commit ee2f859 catches it as ``drc:chw_inv_4/Cnt.f``.
       ``tests/test_fault_xor.py`` stays as a unit test. It requires the XOR
       of the two GDS files to be non-empty and finds Cont on Activ closer
       than Cnt.f to GatPoly only in the faulty layout.
   * - 3
     - The Metal1 tracks next to the rails are too close to them, and a
       horizontal wire can cross another net's vertical strap. That short is
       invisible to DRC.
     - breaks
     - chwgen routes on the six usable Metal1 tracks only. Its routing problem
       holds the rail clearance and the spacing between trunks and the straps
       of other nets.
     - chw_inv_4 and chw_buf_8 pass drc and lvs in ``signoff run
       signoff/central.toml``. The property cases that tempt the outer tracks
       and a crossing are held by ``plan:check:property``.
   * - 4
     - The flow's stock Metal2 tracks for the platform use a pitch other than
       the tech LEF's, so a pin with two landings on one grid can have only
       one on the block's grid.
     - breaks
     - The block sets MAKE_TRACKS from the tech LEF pitches, aligned to the
       site grid of its rows (``block/make_tracks.tcl``). Pin access asks for
       landings at the block's phase and at every phase of the Metal2 grid
       (chase-wire specification, Section 6).
     - chwgen's routing problem holds the pin-access rule, and
       ``checks/pin_access.py`` checks every phase. ``make block`` compares
       the routed ODB's Metal2 and Metal1 track grids with the header
       (``checks/block_tracks.py``), and ``tests/test_block.py`` makes a
       shifted grid and the stock 0.42 um grid fail. In the central block the
       detailed router found 132 valid via access points on its ten signal
       pins, against 80 on the stock tracks (block README, Figures).
   * - 5
     - One STR at mid-line on a 2 mm line driven by sg13g2_inv_4 can be slower
       than the bare line, because B crosses 50 % late. The DC input threshold
       hides this.
     - degrades
     - The sizing sweep minimises far-end delay on the ladder at 2 and 5 mm
       with one or more STRs. It starts from both readings of the reference
       document's ratio and reports the trip point measured in the transient.
       The datasheet states the gain found or its absence.
     - ``benches/str_sizing/report.rst`` and ``results.csv`` hold the sweep
       with the transient trip points, and ``speedup_pct`` runs in
       ``signoff/central.toml`` on the extracted netlists. The draft datasheets
       (``doc/datasheets/chw_str_1.rst`` and ``chw_str_2.rst``) state the gain
       found. The finished datasheets are held by ``plan:doc:datasheets``.
   * - 6
     - If B is cut only between N1 and the gate of P3, B still pulses and D
       still flips, so the rows read on B pass. Inner nets cannot be probed
       when only pins are labelled.
     - breaks
     - The row ``str_drive`` judges the edge that P3 and N6 make on A. Nets B,
       C, D, n1 and p4 are labelled in the layout's top cell. The node-B fault
       patches the writer stage alone.
     - The row ``str_drive`` runs on the extracted netlists and is out of
       reach on the 0.5 and 2 mm lines (``central:spec:str_drive``, round 4,
       finding 23). The probe nets carry Metal1 labels in both STR layouts
       (``tests/test_str_layout.py``). The
       fault ``str_node_b_cut`` is caught by lvs in ``signoff run
       signoff/central.toml``, and ``tests/test_str_layout.py`` finds both
       pieces of B in the cut layout's extracted netlist. Its twin
       ``str_node_b_cut_tran`` cannot be credited while ``str_drive`` fails on
       the clean cells (``central:faults:str_node_b_cut_tran``). The third
       fault on the same cut, ``str_node_b_cut_pulse``, is caught by
       ``str_boost`` (round 4, finding 24).
   * - 7
     - A steady injection into a held line can park A in the band where both
       halves fire, and the STR oscillates. The short-pulse bench still
       passes.
     - blocks
     - The row ``str_dc_hold`` sweeps a steady injection of both polarities at
       both held levels, with the steps set by round 2 case 2. The sizing
       sweep keeps the band clear of the bench's range. The datasheet states
       the band and the weakest holding driver allowed.
     - ``str_dc_hold`` passes at both corners with the steps of round 2 case
       2, on the schematics of the first sizes and on the extracted netlists
       of both resized STR layouts in the central run on commit ee2f859. The
       draft datasheets state the band and the weakest holding driver from the
       first sizing sweep, on the schematic.
   * - 8
     - signoff compares no Liberty figure of the STR or TR with ngspice, so
       their leakage states and passive power would ship unchecked.
     - breaks
     - An own check compares each leakage state and energy with a second
       ngspice run, and the energy once with a hand sum of the switched
       capacitance.
     - ``checks/str_liberty.py`` compares each STR leakage state and energy
       with a second ngspice run within 2 %, and the energy and pin
       capacitance with hand sums. Its tests hold a Liberty copy with the two
       leakage states swapped and one with an energy doubled, and both fail.
       CI runs it on both corners in the characterisation stage. The TR is
       held by ``plan:check:tr_liberty``.
   * - 9
     - The noise benches read the klayout-pex ladder, which exists only after
       the line test, so a clean CI run finds no file.
     - breaks
     - Bench ladders are built from the tech LEF's Metal3 figures through the
       generated header. The line test compares them with klayout-pex.
     - ``benches/ladder.py`` writes the bench ladders from the header, and
       ``tests/test_ladder.py`` compares them with hand sums. CI runs the STR
       rows in ``signoff run signoff/central.toml`` from a fresh clone. The TR
       rows are held by ``plan:bench:tr_rows`` and the comparison with
       klayout-pex by ``plan:linetest``.
   * - 10
     - A late copy of D taken after the weak keeper stretches the pulses past
       the width limit at ss. A terminal-current probe reads the junction
       displacement current of N2 as overlap.
     - breaks
     - The late copy of D comes from two small inverters on D itself, and the
       chain length is set at ss. Overlap is read from each device's PSP
       channel current. The row ``str_rate`` checks that the cell re-arms
       between close edges.
     - ``str_rate`` and the two overlap rows pass at tt and ss on the
       extracted netlists. ``str_width`` missed at ss on the first layouts, at
       793 to 899 ps in the central run at 136ec76. Since the loop was sized
       on the wired stand-in (round 4, finding 22), it is met at tt and ss on
       both extracted cells in the central run on commit ee2f859, and no
       pending row holds it. The fault ``str_late_copy_dropped`` gates P2 by D
       in the schematic and in the stage group ``str1_rise``, and is caught by
       ``str_overlap_up`` on the extracted netlist.
   * - 11
     - Every compared kit cell overrides the load index, so a short table would
       leave STA extrapolating on long nets.
     - degrades
     - Each chw cell takes the load index of the kit cell it is compared with.
       The Verilog delay point is each table's second index pair.
     - chw_inv_4 and chw_buf_8 are characterised on the load indices of
       sg13g2_inv_4 (to 1.2 pF) and sg13g2_buf_8 (to 2.4 pF).
       ``checks/kit_compare.py`` compares them at the kit's table points and
       fails on a kit point past our table, and ``tests/test_verilog_writer.py``
       checks that each Verilog delay is table entry [1][1]. The
       maximum-capacitance report on a 2 mm line driven by chw_inv_8 waits for
       that cell (``plan:cell:chw_inv_8``).
   * - 12
     - Planted faults solve again in signoff's copy under limits set for the
       clean cells, where a spent limit counts as a failed build and not as a
       catch. Each block flow is slow.
     - breaks
     - Solve records are written to ``build/solve/CELL/``. The poly-contact
       fault solves chw_inv_4 alone, and the node-B fault writes chw_str_1
       again from its saved models with a patched writer. A fault in an STR's
       CDL solves again only the stage group whose problem changed. Each fault
       sits in one configuration. The blocks stay small and have no clock
       tree.
     - The seven faults of ``signoff/central.toml`` run in CI, and six are
       caught in the central run on commit ee2f859. The seventh,
       ``str_node_b_cut_tran``, is listed
       (``central:faults:str_node_b_cut_tran``).
       ``tests/test_group_order.py`` shows that the writer gives the same
       bytes from a saved model and that an unchanged group keeps its model. The central block
       (``block/``, ``make block``) holds one instance of each central cell
       and the Metal3 line, with no clock tree. CI builds it in the stage
       "central block and its sign-off", timed against the 12-minute line
       with the central faults, and its flow took 34 s on two cores in
       ``make block JOBS=2``. The full block is held by ``plan:block:full``.
   * - 13
     - Thirty random netlists of up to eight devices under the full objective
       take far longer than the property test's budget.
     - breaks
     - The property test uses 2 to 6 devices, a width-only objective and a
       stated resource-limit formula.
     - The thirty solves timed on one core are held by
       ``plan:check:property``. Round 4, finding 28, widens the test to 2 to
       10 devices solved as cells are.
   * - 14
     - The default interpreter is Python 3.11, so the virtual environment for
       klayout-pex cannot be made and the line test cannot run.
     - breaks
     - ``.ci/run`` is to find Python 3.12 through the machine's Python version
       manager, and the README is to say so.
     - ``.ci/run`` with an empty HOME followed by ``kpex --version`` is held by
       ``plan:linetest``.
   * - 15
     - The kit cells differ on the pSD overhang past the cell side, while the
       plan both took the median and failed on any disagreement.
     - breaks
     - ``tech/extract_template.py`` takes the median and records the spread in
       the generated header. It fails only on a missing figure or when one
       cell's LEF and GDS disagree.
     - ``tests/test_extract_template.py`` runs two differing fixture cells and
       a garbled rule table. CI regenerates the header and compares it with
       ``--check``.

chwgen now encodes vertical Metal2 between two trunks of one net and split
poly. The STR stage groups and their pass-through tracks are built (round 3,
finding 18).


2. Round 2
==========

The six cases below came out of a second reading of the plan. Each holds for the
plan as far as reasoning shows. The figures in the case column are hand estimates, not measurements. Cases
1 and 2 are now benches of ``signoff/central.toml`` and pass on the extracted
netlists of both STR cells in the central run on commit ee2f859. Cases 3 to 6 wait for the TR, the clock buffer and the timing
script, which are not built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Case
     - Holds
     - Rule adopted
     - Pending row or bench
   * - 1
     - No line is given for ``str_pulse`` except the short noise-bench line.
       On a 5 mm Metal3 line driven by sg13g2_inv_4 with chw_str_1 at
       mid-line, each half is about 1290 ohm and 230 fF, so charge spreads
       with a time constant near 120 ps, against about 5 ps on the short line.
       After the shortest pulse the width limit allows, A can sag below the
       trip point of C and fire the falling half.
     - yes, by reasoning
     - ``str_pulse``, ``str_width`` and ``str_rate`` run on three ladder
       lengths driven by sg13g2_inv_4 at both corners, with B and C pulses
       counted together after each edge. Line-test points with extra pulses
       are rejected (chase-wire specification, Section 2).
     - built (``str_line`` bench)
   * - 2
     - ``str_dc_hold`` names no current step, so a coarse step can pass over
       the band in which the cell oscillates.
     - yes, by reasoning
     - The row takes the worst count over the whole current range in steps
       fine enough to bound the move of A, at both polarities, both held
       levels and both corners. Each step starts from the settled held state
       (chase-wire specification, Section 2).
     - built (``str_dc_noise`` bench)
   * - 3
     - ``tr_window`` reads the channel current after the edge with nothing
       holding A off its rail. A chain that is too long leaves the stack fully
       on with no voltage across it, so the current still reads below the
       limit.
     - yes, by reasoning
     - A source holds A off the rail while the stack's channel current is
       read, at both levels and both corners (chase-wire specification,
       Section 3).
     - ``plan:bench:tr_window_held``
   * - 4
     - A TR whose A_d follows A before A_n turns the stack on never drives the
       line, yet it passes every TR row.
     - yes, by reasoning
     - A new row ``tr_drive`` takes the measurement and limit of
       ``str_drive``, for both edges and both corners, and again with close
       edges (chase-wire specification, Section 3).
     - ``plan:bench:tr_drive``
   * - 5
     - Static timing sees the STR and TR only as pin capacitance. A real net
       that is faster than the timed one can break hold or setup in silicon.
       For a 5 mm clock branch of about 450 ps bare, a 20 % gain arrives
       90 ps early.
     - yes, by reasoning
     - Early and late net delays with STR and TR are published by length and
       corner from the line benches. A tested OpenSTA script assigns them, and
       the datasheet requires it (chase-wire specification, Section 5).
     - ``plan:timing:str_net_delay``
   * - 6
     - No row checks that chw_clkbuf_8 has equal rise and fall delay.
     - yes, by reasoning
     - A gating row compares the difference between rise and fall delay of
       chw_clkbuf_8 with that of sg13g2_buf_8 (chase-wire specification,
       Section 4).
     - ``plan:bench:clkbuf_dcd``


3. Round 3
==========

Round 3 of chase-wire design review covers the revised layout engine. Its
findings 16 to 21 are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The first engine blocked one unroutable placement at a time. On a chain
       of three one-finger inverters every placement failed routing, and 2,000
       M of rlimit gave no answer. Nineteen of twenty random netlists of two to
       six devices ran out of 20 M.
     - blocks
     - chwgen writes one model of placement and routing for all widths, on
       z3's finite-domain core, and checks it from the lower bound up. No
       placement is enumerated. A gate contact sits on a poly head at either
       diffusion column beside its fingers, and a trunk may run to the cell
       side, less half of M1.b.
     - The cases in ``tests/cases/chwgen/`` are solved by ``make
       chwgen-cases`` and run through drc, lvs and lef in ``signoff run
       signoff/cases.toml``. The chain solves at 6 sites in 2.1 M (table below).
       ``tests/test_chwgen.py`` routes the one- and two-finger inverters that
       the first engine could not. Vertical Metal2 between two trunks of a net
       and split poly joined the model later, and the NAND2 case
       ``nand2_flip`` solves with them.
   * - 18
     - Stage groups solved alone cannot be joined. Every group has an N-to-P
       drain joint that blocks the middle tracks and a VDD strap that blocks
       the top one, while A, D, B and C must pass over whole groups, and
       Metal2 runs vertically only.
     - blocks
     - A group's CDL names the nets that leave it with ``*.PASS NET:Y``, where
       Y is a track fixed for the whole cell and an optional ``:L`` or ``:R``
       names the one side the net leaves by. chwgen runs such a net on its
       track to those sides, and a joint that would cross it is made on
       vertical Metal2 between two trunks. Split poly, Activ widened at the
       contacts of fingers under 0.30 um, and trunk ends stretched into the
       gap before the next diffusion column came with this work.
     - The chw_str_1 groups (``str1_chain_b``, ``str1_rise``,
       ``str1_keeper``, ``str1_late``, ``str1_fall``, ``str1_chain_c``) and
       the chw_str_2 groups (``str2_rise``, ``str2_keeper``, ``str2_late``,
       ``str2_fall``) solved and passed drc, lvs and lef in ``signoff run
       signoff/cases.toml`` at the first sizes, when chw_str_2 shared
       chw_str_1's chain groups. Since the loop was sized again, chw_str_2's
       chain stages, N3 and P6 differ from chw_str_1's, so it has chain groups
       of its own (``str2_chain_b``, ``str2_chain_c``), and all twelve groups
       are cases of ``signoff/cases.toml``. The two cells have track plans of
       their own. ``tests/test_pass_tracks.py`` reads back that each such net
       reaches its sides on its track. The group-order problem joins the
       groups into chw_str_1 and chw_str_2, which pass drc, abutment and lvs
       in ``signoff run signoff/central.toml`` on commit ee2f859. ``tests/test_group_order.py`` holds a
       three-group case whose only order needs one mirrored group, the same
       case with its groups given in reverse, and a case whose nets leave the
       cell, which is unsat. Placement in columns with shared diffusion across
       boundaries is held by ``plan:chwgen:group_columns``.
   * - 19
     - Fixing one device's flip does not break the mirror when its finger count
       is even. A shared left margin forces the right margin to be at least the
       left, so an unsat answer below the reported width proves nothing.
     - breaks
     - The device group with the most fingers starts in the left half of the
       columns (rule ``mirror_break``). The left margin is a variable of its
       own, and the right margin is what the width leaves, bound by the same
       edge rules. Identical device groups keep netlist order. A group with a
       net that leaves by one side only has no mirror image in the same
       problem, so the mirror break is left out there.
     - ``tests/test_chwgen_cases.py`` solves every case again with
       ``chwgen --plain`` (widths from one site, a fresh solver per width, the
       width asserted, no symmetry breaking) and requires the same status and
       width. The case ``inv_twins`` holds identical groups. The NAND2 case
       ``nand2_flip`` solves at the 6 sites of sg13g2_nand2_2 with both NMOS
       flipped. This cross-check caught a mirror break on ``str2_fall``,
       whose nets leave by one side (16 sites plain against 19, in a run of
       the working tree before commit 8db8084, which leaves the break out
       for such groups).
   * - 20
     - The effort targets came from another solver mode, and raising the
       contact count with the topology free cost 15 to 24 M on chw_buf_16 in a
       probe.
     - breaks
     - Both modes were measured on the central cells and the cases (table
       below), and one incremental solver with the width as an assumption
       literal was chosen. The contacts are raised with the solved topology
       held.
     - The table below. ``tests/test_chwgen.py`` requires the two modes to give
       one width.
   * - 21
     - A random netlist that solved at 7 sites failed M1.d on a lone gate pad
       of 0.16 by 0.26 um, because no constraint used ``m1_d``.
     - breaks
     - Rule ``metal1_area``: a pad whose net has no other terminal is at least
       M1.d long, and every routed net holds a trunk over two columns or a
       strap of that length.
     - The case ``lone_gate_pad`` solves and passes drc in ``signoff run
       signoff/cases.toml``.
   * - 17
     - The pending row for ``poly_cont_dropped`` blamed the faults check's item
       naming and carried a ``tool:`` reason. In fact the clean drc run holds
       error items for chw_str_1 and chw_str_2, whose files do not exist yet,
       and the faults check credits a new item (here ``chw_inv_4/Cnt.f``) only
       when no item of the clean run broke off.
     - breaks
     - The row is a plain open item that gives this cause. The fault is caught
       once every cell of the central configuration has its files. The
       committed configuration keeps all four central cells.
     - A scratch clone of commit b3153b7 with ``cells`` narrowed to chw_inv_4
       and chw_buf_8, run as ``signoff run signoff/central.toml --only
       drc,faults`` (signoff 1.6c), gave ``PASS faults 1 of 1 items passed``.
       The narrowed configuration was never committed. With the STR layouts
       drawn, the committed configuration catches it (``drc:chw_inv_4/Cnt.f``),
       and ``tests/test_fault_xor.py`` stays as a unit test.

The solver effort of both modes is listed below. Each figure is the rlimit of
all checks of one solve on one core, measured with chwgen built at commit
bcab5ac and run with ``--mode fresh`` and ``--mode incremental`` under
``taskset``, with a limit of 400 M and each cell's greatest width from its
limits file. The model has changed since, when commit 136ec76 added the
tie-break of the shortest inner trunks, and so have the STR groups, which were
sized again, with chain groups of its own for chw_str_2. The STR rows below
are therefore of the first sizes. Today's STR group counts are in the
datasheets (chw_str_1, Section 3.4, and chw_str_2, Section 2.1), and round 4
below names the group that is over its target. The first engine used 0.48 M on chw_inv_4 and
5.0 M on chw_buf_8. The last column counts the Metal2 joiners of the
incremental solve.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 11 9 16 16 12

   * - Case
     - Devices
     - Fingers
     - Lower bound (sites)
     - Width (sites)
     - Fresh solver per width
     - One incremental solver
     - Metal2 joiners
   * - chw_inv_4
     - 2
     - 8
     - 6
     - 6
     - 0.71 M
     - 0.59 M
     - 0
   * - chw_buf_8
     - 4
     - 22
     - 13
     - 13
     - 2.83 M
     - 2.79 M
     - 0
   * - lone_gate_pad
     - 4
     - 5
     - 6
     - 6
     - 1.49 M
     - 1.28 M
     - 1
   * - inv_chain3
     - 6
     - 6
     - 6
     - 6
     - 1.84 M
     - 2.11 M
     - 1
   * - inv2_pins
     - 2
     - 4
     - 4
     - 4
     - 0.43 M
     - 0.30 M
     - 0
   * - nand2_flip
     - 4
     - 8
     - 6
     - 6
     - 0.95 M
     - 0.93 M
     - 1
   * - nor2_series
     - 4
     - 4
     - 4
     - 4
     - 0.68 M
     - 0.57 M
     - 1
   * - inv_twins
     - 4
     - 4
     - 4
     - 4
     - 0.52 M
     - 0.52 M
     - 0
   * - split_drivers
     - 2
     - 4
     - 4
     - 4
     - 0.71 M
     - 0.72 M
     - 0
   * - split_tight
     - 2
     - 4
     - 4
     - 6
     - 1.48 M
     - 0.72 M
     - 0
   * - chw_one
     - 2
     - 2
     - 3
     - 4
     - 0.66 M
     - 0.46 M
     - 0
   * - chw_two
     - 2
     - 4
     - 4
     - 4
     - 0.43 M
     - 0.30 M
     - 0
   * - str1_chain_b
     - 7
     - 7
     - 7
     - 8
     - 9.56 M
     - 7.30 M
     - 3
   * - str1_rise
     - 5
     - 8
     - 7
     - 9
     - 13.44 M
     - 6.54 M
     - 4
   * - str1_keeper
     - 4
     - 4
     - 4
     - 5
     - 2.66 M
     - 1.68 M
     - 3
   * - str1_late
     - 4
     - 4
     - 4
     - 5
     - 2.72 M
     - 1.58 M
     - 2
   * - str1_fall
     - 5
     - 8
     - 7
     - 10
     - 15.58 M
     - 5.30 M
     - 2
   * - str1_chain_c
     - 7
     - 7
     - 7
     - 8
     - 8.40 M
     - 5.61 M
     - 3
   * - str2_rise
     - 5
     - 14
     - 10
     - 15
     - 34.39 M
     - 14.38 M
     - 4
   * - str2_keeper
     - 4
     - 4
     - 4
     - 5
     - 2.65 M
     - 1.68 M
     - 3
   * - str2_late
     - 4
     - 4
     - 4
     - 5
     - 2.42 M
     - 1.26 M
     - 2
   * - str2_fall
     - 5
     - 15
     - 11
     - 16
     - 37.91 M
     - 16.11 M
     - 3


4. Round 4
==========

Round 4 of chase-wire design review covers the STR after extraction, the
engine on larger problems and the CI order. Its findings 22 to 29 are below.
Where a part is not built yet, the last column names the pending row that
holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The STR loop was sized on a schematic with no wiring. The first
       layouts put 1.3 to 10 fF of wire on each near-minimum loop net, and
       the pulse passed the 600 ps limit at ss after extraction (finding 10).
     - breaks
     - The loop is sized on a stand-in made of the hand schematic and the
       wiring of the last extracted layout, with every wiring capacitor kept
       between its two nets, each device split into its drawn fingers, and
       ``pre_layout=0`` as in the extracted netlist. The plan's first
       stand-in, with each net's wire lumped to VSS, agreed with the first
       layouts only because two errors of about 12 % and 7 % cancelled. The
       chain is one skewed stage per half, and N3, P6, P2, N5 and the late
       copy are widened.
     - ``benches/str_sizing/standin.py`` writes the stand-in and
       ``benches/str_sizing/resize.py`` runs the loop ("STR loop sizing on
       the wired stand-in", Sections 4 and 5). Its second pass kept the
       chosen sizes, so the cells were drawn only once from them.
       ``tests/test_str_standin.py``
       requires the stand-in within 5 % of the extracted cell on the 2 mm
       line at ss, for both pulses. ``str_width`` is met at tt and ss on both
       extracted cells in the central run on commit ee2f859.
   * - 23
     - ``str_drive`` cannot be met on the 0.5 and 2 mm lines by any sizing.
       The driver gate reaches mid-swing long after A starts its edge, and
       even a detector with no lag at mid-rail stays over 1 on the 0.5 mm
       line. The node-B cut can therefore never be credited through this
       row.
     - breaks
     - The row stays as written and carries ``out_of_reach`` with the records
       of three attempts. A length study gives the shortest useful line. The
       transient catch of the cut moves to ``str_boost`` (finding 24).
     - The row ``str_drive`` carries ``out_of_reach`` in
       ``signoff/central.toml`` with three records in
       ``benches/str/drive_attempts/`` (the loop sizing search, a lag-free
       detector at mid-rail, and two and four times the drivers). No attempt
       on the real cell meets it. "STR line length study", Section 4, gives
       the shortest useful lines, and the datasheets state them. The row is
       held by ``central:spec:str_drive``.
   * - 24
     - ``str_boost`` as first written (a peak of at least 100 uA, P3 found by
       its gate net) fails the clean chw_str_1 at ss. After the node-B cut
       the finder cannot find P3, whose gate is on a net of its own, so the
       bench crashes and the fault is not credited.
     - breaks
     - P3 and N6 are found by drain and source alone. The row ``str_boost``
       takes a peak floor of 10 uA, and a new row ``str_boost_settled`` a
       ceiling of 1 uA on the current after the opposite edge, which catches
       a driver left half on by a cut, floating gate.
     - ``str_boost`` and ``str_boost_settled`` are met at tt and ss on both
       extracted cells in the central run on commit ee2f859.
       ``find_by_terminals`` in ``benches/str/find_device.py`` finds P3 and
       N6 by drain and source, and ``tests/test_str_boost.py`` holds the
       finder and the bench. In the same run the fault
       ``str_node_b_cut_pulse`` is caught by ``spec:str_boost`` at 0.034 uA
       (tt).
   * - 25
     - Continuing CI on any SIGNOFF OPEN lets a never-routed central block
       through to the full set, and a missing ``signoff/chw.toml`` gives
       SIGNOFF ERROR. A row listed for good also blocks the release.
     - breaks
     - The central run passes for CI only when its open items are
       ``out_of_reach`` rows or items that such a row alone makes fail. Any
       other open item stops CI before the full set with a line naming it.
       The full stage prints that it was not run until
       ``signoff/chw.toml`` exists.
     - Not built yet. The gate and its test on fixture reports come with the
       full set, held by ``plan:config:chw.toml``.
   * - 26
     - A lower bound at the widened-Activ pitch whenever a narrow finger
       exists cuts a legal optimum. An AND3-like cell with a 0.20 um middle
       NMOS between two shared series nodes needs no contact beside it and
       fits 7 sites at 0.51 um, while the bound says 8.
     - degrades
     - The wide pitch enters the bound only when a narrow finger has a
       terminal that every layout must contact.
     - Built: the bound takes the widened pitch only for a narrow finger
       on a supply, a pin, a pass net, a net that reaches a gate, or a net
       that cannot sit on one diffusion column, and the result line gives
       the pitch it assumed (``bound_pitch_nm``). ``tests/test_chwgen.py``
       holds fingers of 0.30 and 0.295 um on a supply and on a pin, and a
       folded narrow device. The case ``and3_narrow`` keeps the 0.51 um
       bound of 7 sites and solves at 9 sites, as ``chwgen --plain`` finds
       in the solver cross-check (Section 5.1).
   * - 27
     - The budget table added to 56 minutes and left out the solver
       cross-check and solver cases stages that CI already runs, so CI came
       to 64 minutes with the full block, the property test and the line
       test. Each STR group was solved three times per run.
     - breaks
     - One table of every printed stage, adding to 54 minutes. Each group is
       solved once per run and its saved model reused, and the node-B faults
       share one patched build.
     - Not built yet. The stage lines of ``.ci/run`` against the table come
       with the full set, held by ``plan:config:chw.toml``.
   * - 28
     - The property test was to solve width only, while the effort targets
       hold random netlists to 20 M with the tie-breaks. Three of five
       held-out netlists of 7 to 10 devices found their width and then spent
       their limit in the Metal2 tie-break, which a width-only test never
       sees.
     - degrades
     - The property test solves netlists of 2 to 10 devices exactly as cells
       are solved, and the tie-breaks must cost less than the width search.
     - The tie-breaks now cost at most 0.32 times the width search on
       every central cell, case and stage group, and at most 0.29 times on
       every merged group of the partition study that finished, and
       ``checks/stage_counts.py`` fails a build where one costs more
       (Section 5.2). The property test itself is held by
       ``plan:check:property``.
   * - 29
     - Stage groups abut without sharing diffusion, so chw_str_1 was 45 sites
       against 27 and 29 for the kit's flip-flops of 32 and 34 devices. The
       whole cell in one model spent 400 M on its first check, at a bound of
       27 sites taken at the plain pitch.
     - degrades
     - The partition is chosen by measurement, merging neighbours or sharing
       diffusion across boundaries within the effort targets, with the bound
       at the real pitch.
     - The partition study laid each STR out in 21 partitions and judged
       every one that solved with signoff drc, lvs and lef ("STR partition
       study", Section 3). chw_str_1 is 40 sites with its keeper and late
       copy merged, and chw_str_2 stays at 55 in six groups, every solve
       within 20 M. The 20 % target (32 and 44 sites) is missed and held by
       ``plan:chwgen:str_partition``, the order problem's count of shared
       diffusion by ``plan:chwgen:group_columns``, and the widths against
       the kit by ``plan:area:chw_str_*`` (Section 5.3).

The even-chain fault on the one-stage chains removes the stage, so P6 is
gated by C. In the central run on commit ee2f859, ``str_chain_even`` is caught
by ``spec:str_noise_d`` and ``str_chain_even_upset`` by ``spec:str_upset``.


5. The engine repair
====================

This section records the repair of findings 26, 28 and 29: the lower bound at
the real pitch, tie-breaks cheaper than the width search, and the narrowest
STR partition within the effort targets. "Before" is the engine of commit
2c4ac29 with the stage counts of this change added and nothing else, and
"after" is commit 4169911. Every count is the rlimit of one solve on one
core in incremental mode, in M, with a limit of 400 M and each solve's
greatest width from its limits file.


5.1 Lower bound
---------------

The bound takes the widened-Activ pitch of 0.57 um only when a finger under
0.30 um has a diffusion terminal that every layout contacts: a supply, a pin,
a pass net, a net that reaches a gate, a net in both rows, a net on three
device terminals or on a folded device, or either terminal of a folded narrow
device. A net on two one-finger terminals of one row can sit on one shared
column with no contact, so a narrow finger between two such series nodes keeps
the 0.51 um bound. The model also states the forced pitch at once, which the
contact rules imply. The result line names the pitch the bound assumed
(``bound_pitch_nm``).

* The keeper groups and the merged groups with a keeper are bounded at
  0.57 um. ``merged_pass`` went from a bound of 8 to 9 sites, and solves at
  13.
* ``and3_narrow`` (an AND3 whose 0.20 um middle NMOS sits between two series
  nodes, with a two-finger output inverter) keeps the 0.51 um bound of 7
  sites and solves at 9 sites at 0.57 um, as ``chwgen --plain`` finds from one
  site. It has no layout at 7 or 8 sites at either pitch, and none at 9 sites
  at 0.51 um, so a bound at the wide pitch (8 sites) would not have cut this
  case's optimum. The finding's 7 sites at 0.51 um were not reproduced with
  these sizes.
* ``tests/test_chwgen.py`` holds fingers of 0.30 and 0.295 um on a supply and
  on a pin, a folded narrow device, and an inverter of five fingers a row whose
  bound goes from 7 to 8 sites with 0.20 um NMOS fingers.


5.2 Tie-breaks
--------------

The tie-breaks after the width were the pitch, the Metal2 joiners, the
signal nets on unshared diffusion ends and the trunk columns of inner nets,
each brought down one count at a time with the placement free, and then the
diffusion contacts with the topology held. The last check of each, the proof
that one count fewer is unsat, ranged over every placement and routing of the
width. The encoding is now: the pitch, then the unshared ends among the
placements, then the placement held (pitch, margin, columns, device starts and
flips), then the Metal2 joiners and the trunk columns among the routings of
that placement, then the contacts as before. A tie-break that runs out of its
count still fails the cell, names its stage and writes no layout
(``tests/test_chwgen.py`` gives each of ``ends``, ``metal2`` and ``trunks`` of
``inv_chain3`` one count less than it needs).

Each result line now ends with the count of every stage, and
``checks/stage_counts.py`` (``make stage-counts``, in CI) fails when a
tie-break of a built cell, case or stage group costs more than its width
search. The table gives the width search and the costliest tie-break of each
solve of ``make cells chwgen-cases``. The groups ``str1_keeper`` and
``str1_late`` exist before only, as they are one group after.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 9 12 22 9

   * - Solve
     - Width before (M)
     - Worst tie-break before (M)
     - Ratio
     - Width after (M)
     - Worst tie-break after (M)
     - Ratio
   * - chw_inv_4
     - 0.54
     - 0.04 (contacts)
     - 0.08
     - 0.54
     - 0.04 (contacts)
     - 0.08
   * - chw_buf_8
     - 2.30
     - 0.53 (contacts)
     - 0.23
     - 2.30
     - 0.43 (contacts)
     - 0.19
   * - and3_narrow
     - 3.83
     - 1.92 (metal2)
     - 0.50
     - 3.83
     - 0.38 (trunks)
     - 0.10
   * - ao21_folded
     - 23.50
     - 146.11 (metal2)
     - 6.22
     - 23.50
     - 3.29 (trunks)
     - 0.14
   * - chw_one
     - 0.43
     - 0.02 (metal2)
     - 0.04
     - 0.43
     - 0.01 (contacts)
     - 0.03
   * - chw_two
     - 0.29
     - 0.02 (contacts)
     - 0.05
     - 0.29
     - 0.02 (contacts)
     - 0.05
   * - inv2_pins
     - 0.29
     - 0.02 (contacts)
     - 0.05
     - 0.29
     - 0.02 (contacts)
     - 0.05
   * - inv_chain3
     - 1.51
     - 0.56 (metal2)
     - 0.37
     - 1.51
     - 0.03 (contacts)
     - 0.02
   * - inv_twins
     - 0.50
     - 0.01 (contacts)
     - 0.02
     - 0.50
     - 0.02 (contacts)
     - 0.03
   * - lone_gate_pad
     - 0.83
     - 0.23 (ends)
     - 0.27
     - 0.83
     - 0.06 (metal2)
     - 0.07
   * - merged_pass
     - 9.86
     - 2.83 (metal2)
     - 0.29
     - 7.61
     - 2.40 (ends)
     - 0.32
   * - nand2_flip
     - 0.79
     - 0.07 (metal2)
     - 0.08
     - 0.79
     - 0.14 (metal2)
     - 0.17
   * - nor2_series
     - 0.51
     - 0.03 (metal2)
     - 0.06
     - 0.51
     - 0.03 (metal2)
     - 0.06
   * - split_drivers
     - 0.71
     - 0.00 (ends)
     - 0.01
     - 0.71
     - 0.00 (ends)
     - 0.01
   * - split_tight
     - 0.69
     - 0.01 (contacts)
     - 0.02
     - 0.69
     - 0.01 (contacts)
     - 0.01
   * - str1_chain_b
     - 0.82
     - 0.07 (metal2)
     - 0.09
     - 0.82
     - 0.02 (metal2)
     - 0.03
   * - str1_chain_c
     - 0.81
     - 0.31 (metal2)
     - 0.38
     - 0.81
     - 0.07 (trunks)
     - 0.08
   * - str1_fall
     - 4.42
     - 0.07 (metal2)
     - 0.02
     - 4.42
     - 0.04 (metal2)
     - 0.01
   * - str1_keeper_late
     - 6.68
     - 0.59 (metal2)
     - 0.09
     - 6.59
     - 0.12 (trunks)
     - 0.02
   * - str1_rise
     - 4.57
     - 0.23 (metal2)
     - 0.05
     - 4.57
     - 0.04 (metal2)
     - 0.01
   * - str2_chain_b
     - 0.86
     - 0.02 (trunks)
     - 0.02
     - 0.86
     - 0.02 (trunks)
     - 0.02
   * - str2_chain_c
     - 0.82
     - 0.11 (metal2)
     - 0.13
     - 0.82
     - 0.04 (metal2)
     - 0.05
   * - str2_fall
     - 7.70
     - 4.81 (metal2)
     - 0.62
     - 7.70
     - 1.07 (ends)
     - 0.14
   * - str2_keeper
     - 1.29
     - 0.38 (metal2)
     - 0.29
     - 1.29
     - 0.02 (metal2)
     - 0.01
   * - str2_late
     - 1.85
     - 0.72 (metal2)
     - 0.39
     - 1.85
     - 0.05 (metal2)
     - 0.03
   * - str2_rise
     - 14.28
     - 4.93 (metal2)
     - 0.34
     - 14.28
     - 4.06 (ends)
     - 0.28
   * - str1_keeper
     - 1.29
     - 0.37 (metal2)
     - 0.29
     - -
     - -
     - -
   * - str1_late
     - 1.88
     - 0.65 (metal2)
     - 0.35
     - -
     - -
     - -


On the landed groups every tie-break already cost less than the width
search, at most 0.62 times (``str2_fall``). The landed engine broke down on
larger problems: on ``ao21_folded`` it spent 146.1 M in the Metal2 tie-break
after a width search of 23.5 M, and on the merged groups of the partition
study below it spent up to 0.76 times the width search in the same stage, or
ran out of its limit there. After the change no tie-break costs more than
0.32 times the width search of its solve on the cells, cases and groups, and
at most 0.29 times on the merged groups (the pitch stage of chw_str_2's late
copy and falling detector, which still ranges over the placements). Holding the placement does not change the width, and the
central cells keep theirs: chw_inv_4 is laid out as before, and chw_buf_8
keeps 13 sites with other routing (its delay ratios to the kit buffer
characterised the same way stay at 0.999).

The merged groups of the partition study, before and after:

.. list-table::
   :header-rows: 1
   :widths: 24 7 8 15 8 7 8 15 8

   * - Merged group
     - Sites before
     - Width before (M)
     - Worst tie-break before (M)
     - Total before (M)
     - Sites after
     - Width after (M)
     - Worst tie-break after (M)
     - Total after (M)
   * - chw_str_1 01_chain_b_rise
     - 13
     - 57.4
     - 43.5 (metal2)
     - 123.9
     - 13
     - 57.4
     - 1.8 (ends)
     - 60.1
   * - chw_str_1 12_rise_keeper
     - 15
     - 38.5
     - 23.3 (metal2)
     - 78.6
     - 15
     - 41.3
     - 9.0 (ends)
     - 50.8
   * - chw_str_1 234_keeper_late_fall
     - none
     - -
     - unknown in width
     - 400.0
     - none
     - -
     - unknown in width
     - 400.0
   * - chw_str_1 23_keeper_late
     - 12
     - 9.9
     - 0.6 (metal2)
     - 10.8
     - 12
     - 9.3
     - 0.5 (ends)
     - 10.0
   * - chw_str_1 345_late_fall_chain_c
     - none
     - -
     - unknown in width
     - 400.0
     - none
     - -
     - unknown in width
     - 400.0
   * - chw_str_1 34_late_fall
     - 17
     - 250.0
     - 54.0 (metal2)
     - 332.4
     - 17
     - 250.0
     - 45.3 (ends)
     - 296.2
   * - chw_str_1 45_fall_chain_c
     - none
     - -
     - unknown in metal2
     - 400.0
     - 13
     - 43.1
     - 2.4 (metal2)
     - 49.5
   * - chw_str_2 01_chain_b_rise
     - none
     - -
     - unknown in width
     - 400.0
     - none
     - -
     - unknown in width
     - 400.0
   * - chw_str_2 12_rise_keeper
     - 22
     - 62.7
     - 15.5 (metal2)
     - 82.7
     - 22
     - 63.6
     - 10.5 (ends)
     - 75.1
   * - chw_str_2 234_keeper_late_fall
     - none
     - -
     - unknown in width
     - 400.0
     - none
     - -
     - unknown in width
     - 400.0
   * - chw_str_2 23_keeper_late
     - 13
     - 10.3
     - 5.2 (metal2)
     - 16.0
     - 13
     - 10.6
     - 3.1 (ends)
     - 14.1
   * - chw_str_2 345_late_fall_chain_c
     - none
     - -
     - unknown in width
     - 400.0
     - none
     - -
     - unknown in width
     - 400.0
   * - chw_str_2 34_late_fall
     - 23
     - 166.6
     - 48.0 (pitch)
     - 284.7
     - 23
     - 166.6
     - 48.0 (pitch)
     - 251.1
   * - chw_str_2 45_fall_chain_c
     - none
     - -
     - unknown in metal2
     - 400.0
     - 20
     - 361.9
     - 4.7 (ends)
     - 368.0

The width search itself is what the merged groups cost: it proves every width
from the bound up unsat, and the last of those proofs is the dear one.


5.3 STR partition
-----------------

"STR partition study" gives the method and every candidate. It laid out 34
partitions of the two STRs, merged neighbours, shared boundary columns and
both, and judged each one that solved with signoff drc, lvs and lef. All of
those were clean. Within 20 M a solve the narrowest are 40 sites for
chw_str_1, with its keeper and late copy merged, and 55 for chw_str_2, in its
six groups. The cells take those two partitions. The 20 % target, at most 32
and 44 sites, is missed and held by ``plan:chwgen:str_partition``. Merges that
save a site more cost 49.5 to 368 M a solve, three neighbours in one solve did
not finish in 400 M, and no shared boundary narrowed a cell. Three variants
of the engine tried on a working copy are reported there too and were not
kept: groups as wide as their columns (chw_str_1 44 sites), gate contacts
between the tracks (one site less on one group, three times the effort on
another) and every assignment of the pass tracks (none narrower).

The boundary columns that two groups may share (``*.SHARE``) are built and
kept: the case ``order3_shared`` is laid out with one shared column and is
clean in drc, lvs and lef. The order problem does not count shared diffusion
yet (``plan:chwgen:group_columns``).

``str2_rise`` spends 18.67 M after the change, within the 20 M target of a
stage group, where it spent 21.62 M before, so ``plan:chwgen:effort_str2_rise``
goes. Its width search (14.28 M) is most of it.


5.4 New cases
-------------

Four cases were added to ``tests/cases/chwgen/`` and ``signoff/cases.toml``.
Each is solved by ``make chwgen-cases``, judged by ``signoff run
signoff/cases.toml --only drc,lvs,lef`` (clean), and crossed with ``chwgen
--plain`` in the solver cross-check, which found the same width.

.. list-table::
   :header-rows: 1
   :widths: 18 36 8 10 12 16

   * - Case
     - Shape
     - Sites
     - Lower bound
     - rlimit (M)
     - drc, lvs, lef
   * - ``merged_pass``
     - the keeper and late copy of chw_str_2 in one group, eight devices,
       A, D and DL on fixed pass tracks
     - 13
     - 9 at 0.57 um
     - 10.18
     - clean
   * - ``ao21_folded``
     - an AOI21 of two-finger devices and a two-finger output inverter,
       eight devices
     - 12
     - 10
     - 28.30
     - clean
   * - ``and3_narrow``
     - the AND3 of finding 26
     - 9
     - 7 at 0.51 um
     - 4.28
     - clean
   * - ``order3_shared``
     - order3 with the column between head and middle shared
     - 11
     - -
     - 0.003 (order)
     - clean

``ao21_folded`` spends 28.3 M, its width search alone 23.5 M, against the
20 M that Section 4.3 of the plan sets for netlists of up to 10 devices in the
property test. ``plan:chwgen:effort_ao21_folded`` holds it.


6. Timing view repair
=====================

The finding below came from a path bench after the central Liberty landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - Tables made with a straight ramp read chw_inv_4 paths 10 to 15 % short
       (``sta_path`` on commit d3f134a).
     - breaks
     - Inputs take a kit inverter's edge, declared as signoff's waveform.
     - row ``sta_path``


7. DC hold repair
=================

The finding below came from a mismatch run after the STR cells landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - Low-margin mismatch samples at ss oscillate under steady injection,
       5 to 11 D edges (``str_dc_mismatch`` on commit 37067fc).
     - blocks
     - Wider P1 and N4: margin 58 to 65 mV, sigma 5.8 to 8.5 mV
       (commit c3ef229).
     - row ``str_dc_hold_mismatch``
