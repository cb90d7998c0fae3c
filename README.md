# chase-wire

chase-wire is a cell library for IHP SG13G2 that speeds up long Metal3 to Metal5 nets in digital blocks. It holds inverter and buffer repeaters, a clock buffer, self-timed regenerators and a transparent repeater. Every layout is placed and routed by an SMT model in a C++17 generator (`chwgen`) and solved with z3. Back-end teams use the LEF, Liberty, Verilog and GDS in an OpenROAD flow beside `sg13g2_stdcell`.

## 1. State

Four cells are built. The widths below are the result lines that chwgen writes to `build/solve/CELL/result.txt` in `make cells`, and `checks/area.py` prints the same comparison. The inverter and the buffer are as wide as their kit cells. The self-timed regenerators are far wider than the kit buffer of their driver width, which `checks/area.py` prints as misses.

| Cell | Function | Width | Kit cell |
|---|---|---|---|
| chw_inv_4 | Y = !A | 6 sites | sg13g2_inv_4, 6 sites |
| chw_buf_8 | X = A | 13 sites | sg13g2_buf_8, 13 sites |
| chw_str_1 | self-timed regenerator on A | 40 sites | sg13g2_buf_2, 5 sites |
| chw_str_2 | self-timed regenerator on A, double driver | 55 sites | sg13g2_buf_4, 8 sites |

All four pass drc, abutment, lvs, pex, lef and original in `signoff run signoff/central.toml`. The STR cells come with a sizing study (`benches/str_sizing/report.rst`) and draft datasheets (`doc/datasheets/`), and every STR row of the specification runs on their extracted netlists at both corners, including `str_boost` and `str_boost_settled` on the channel currents of the drivers, except `str_dc_hold_mismatch`, which holds the three samples of least gate-threshold margin out of 40 drawn from the kit's mismatch models at a steady injection, at ss. P1 and N4 are sized so that the B gate trips above the C gate by 65.2 mV (chw_str_1) and 58.35 mV (chw_str_2) at ss on nominal devices, with a sigma of 8.5 and 5.8 mV over the samples, in `signoff sim signoff/central.toml str_dc_mismatch --corner ss` on commit 51b2abf (chw_str_1 datasheet, Section 4). The pulse loop of each STR was sized again on a stand-in that carries the wiring of the last layout (`benches/str_sizing/resize.py`, report "STR loop sizing on the wired stand-in"), with one skewed chain stage per half. `str_width` is met after extraction at both corners, with 111.2 ps (chw_str_1) and 143.2 ps (chw_str_2) to spare at ss in `signoff run signoff/central.toml` on commit c3ef229. On SG13G2 Metal3 the cells do not speed up the lines studied. `str_drive` is unmet and out of reach on the 0.5 and 2 mm lines, and it carries the records of three measured attempts (`benches/str/drive_attempts/`). A line length study ("STR line length study", Section 4) gives the shortest lines on which each cell speeds the edge and cuts the far-end delay. Each STR is laid out in the narrowest stage partition whose every solve stays within 20 M of rlimit ("STR partition study", Section 3): 40 sites for chw_str_1, whose keeper and late copy are one solve, and 55 for chw_str_2, against the 32 and 44 sites that the plan asks for, which the pending list holds.

chwgen solves one model of placement and routing per width, from a lower bound up, on z3's finite-domain core. The lower bound is taken at the least pitch that the cell's fingers allow: 0.57 um where a finger under 0.30 um has a terminal that every layout must contact, and 0.51 um otherwise, and the result line names the pitch it assumed (`bound_pitch_nm`). At the least width it takes the least pitch and the fewest signal nets on unshared diffusion ends among the placements, then holds the placement and takes the fewest Metal2 joiners and the shortest trunks of inner nets among its routings, in that order, which keeps the wiring of nets such as a buffer's middle node short. Each result line ends with the rlimit of every stage, and `checks/stage_counts.py` (`make stage-counts`) fails when a tie-break of a built cell, case or stage group costs more than its width search. It routes on the six usable Metal1 tracks, adds vertical Metal2 between two trunks of a net only where Metal1 falls short, can stack an NMOS and a PMOS of two gate nets in one column on split poly, and widens the Activ at the contacts of fingers under 0.30 um. A cell whose CDL has a `*.GROUPS` line, as the STR cells have, is solved as stage groups (`cells/groups/`), each a cell of its own with the nets between groups on fixed tracks (`*.PASS` lines). A second small z3 problem first sets the order and flips of the groups so that those tracks meet at every boundary. The groups are then solved left to right in the cell's orientation and joined side by side. Two neighbours named on a `*.SHARE` line share the diffusion column at their boundary, which holds a supply or nothing in each row. A group whose problem is unchanged keeps its saved model. `chwgen --from-model build/solve/CELL` writes the GDS and LEF again from the saved models without solving, and gives the same bytes as the solved run. The solver cases (`tests/cases/chwgen/`) and the STR stage groups are laid out by `make chwgen-cases` and judged by `signoff run signoff/cases.toml`.

The central cells are characterised on their extracted netlists by the project's own ngspice runs (`char/`, `make char`), at the kit's typical (1.20 V, 25 C) and slow (1.08 V, 125 C) corners, with the kit's input-transition index and each kit cell's load index. The input of every timing table is driven by the edge that sg13g2_inv_4 makes inside a chain of kit inverters at a fan-out of four, scaled so that its 20 to 80 % time is the table's slew. `char/driver_edge.py` takes that edge from the kit's SPICE netlist at both corners and both edges and prints their mean, and `signoff/central.toml` declares it as `[models] waveform`. The characteriser reads it from there, and signoff's arcs check simulates every table again with the same edge. The STR passive energies are characterised with a straight ramp on A. `lib/chw_typ_1p20V_25C.lib` and `lib/chw_slow_1p08V_125C.lib` hold every built cell and `lib/central/` the central cells alone, which `signoff/central.toml` reads. `verilog/CELL.v` takes its `specify` delays from the typical tables. The STR cells follow the kit's `sg13g2_sighold`: pin A is `inout` with no function, and the cells are `dont_touch` and `dont_use`. chw_inv_4 and chw_buf_8 pass logic, liberty and arcs at both corners, and `checks/str_liberty.py` and `checks/hand_checks.py` check the figures that signoff does not simulate again.

The row `sta_path` of the specification compares OpenSTA on the shipped Liberty with ngspice on three paths of kit and chw cells (`benches/path/sta_path.py`). The table below gives each path's error in `signoff run signoff/central.toml` on commit 4b084ae, for a rising and a falling edge at the path's start, in per cent of ngspice.

| path | tt rise | tt fall | ss rise | ss fall |
|---|---:|---:|---:|---:|
| six chw_inv_4 in series | +0.61 | +0.52 | +1.64 | +1.42 |
| chw_buf_8, then chw_inv_4 | +0.62 | +3.23 | +0.26 | +2.70 |
| the chw_inv_4 stage alone | -4.37 | -0.33 | -4.61 | -0.97 |

The worst path is the chw_inv_4 stage after chw_buf_8, at -4.37 % (tt) and -4.61 % (ss), within the 5 % of the specification. The same paths built of kit cells and read with the kit's own Liberty err by up to +9.4 % (tt) and +7.9 % (ss) in the same runs.

`checks/kit_compare.py` compares the tables with those of the kit cells at every point of the kit's tables. The first table below compares them with the kit cells characterised the same way, from the netlists that `signoff extract` writes for them. The second compares them with the kit's own Liberty files. Each figure is the ratio of ours to the kit's: the greatest over the table points for delay, transition and input capacitance, the mean for the internal energy, and `cell_leakage_power` for leakage. Both tables come from `make char kit-compare` on commit 4b084ae. chw_inv_4 is unchanged since commit 136ec76, and chw_buf_8 was laid out again when the routing tie-breaks began to hold the placement.

Against the kit cells characterised the same way:

| cell | kit cell | corner | delay rise | delay fall | transition | input cap | energy (mean) | leakage |
|---|---|---|---:|---:|---:|---:|---:|---:|
| chw_inv_4 | sg13g2_inv_4 | tt | 1.001 | 1.001 | 1.000 | 1.014 | 0.999 | 1.000 |
| chw_inv_4 | sg13g2_inv_4 | ss | 1.001 | 1.001 | 1.000 | 1.014 | 0.999 | 1.000 |
| chw_buf_8 | sg13g2_buf_8 | tt | 0.999 | 0.999 | 1.000 | 1.018 | 0.984 | 1.000 |
| chw_buf_8 | sg13g2_buf_8 | ss | 0.999 | 0.999 | 1.000 | 1.019 | 0.983 | 1.000 |

Against the kit's Liberty:

| cell | kit cell | corner | delay rise | delay fall | transition | input cap | energy (mean) | leakage |
|---|---|---|---:|---:|---:|---:|---:|---:|
| chw_inv_4 | sg13g2_inv_4 | tt | 1.097 | 1.048 | 1.130 | 1.103 | 1.045 | 0.921 |
| chw_inv_4 | sg13g2_inv_4 | ss | 1.070 | 1.056 | 1.174 | 1.128 | 1.097 | 0.990 |
| chw_buf_8 | sg13g2_buf_8 | tt | 0.983 | 0.970 | 1.050 | 1.092 | 0.900 | 0.921 |
| chw_buf_8 | sg13g2_buf_8 | ss | 0.986 | 0.978 | 1.117 | 1.124 | 0.915 | 0.990 |

The greatest ratio hides the rest of the table. In the same run, chw_inv_4's delays lie 0.944 to 1.097 times the kit's Liberty at tt and 0.949 to 1.070 at ss, with means of 1.001 to 1.024, and chw_buf_8's lie 0.841 to 0.986, with means of 0.926 to 0.957. The two references differ, so the first table is the one that compares like with like.

chw_buf_8 is at most as slow as the kit buffer characterised the same way at every point of the kit's tables (worst ratio 0.999 at both corners), which the specification's row `buf_delay` requires. Its first stage uses the widest PMOS finger that the row template holds (1.12 um), and its n1 net is kept short.

The four central cells are placed and routed in a block beside kit cells (`block/`, `make block`, described in its README). The block is an OpenROAD-flow-scripts design on the `ihp-sg13g2` platform, with tracks at the tech LEF's pitches on the site grid and a line of 204.96 um on Metal3 alone. The line is driven by `sg13g2_inv_4`, has chw_str_1 tapped at mid-line and ends at `sg13g2_inv_1`. In `make block JOBS=2` in the `.ci/run` of commit 60d3c9e, detailed routing ended with 0 violations, the line's extracted capacitance was 16.43 fF against 18.86 fF by hand, and the flow took 56 s on two cores. `signoff run signoff/central.toml` passes `routed` on the block's final ODB and GDS (`lvs: 408 devices match`, `drc/KLayout: no violation`). In the same run the central configuration ends `SIGNOFF OPEN central (not signed off): 12 passed; open: logic, spec, faults`. The open items are the row `str_drive`, which is out of reach, the STR line bench that binds it (`logic`), and the fault `str_node_b_cut_tran`, which that row alone keeps from being credited. All three are listed with their reasons.

Everything else in the plan is listed in `signoff/pending`, which CI prints.

## 2. Use

Two commands cover set-up and use.

    make         # builds the cells and signs them off
    make test    # runs every test, the own checks and every sign-off configuration

`make views` characterises the cells again and refreshes the committed Liberty and Verilog in `lib/` and `verilog/`; CI rebuilds them in `build/` and signoff compares the two.

`make` creates a Python virtual environment in `build/venv` from `requirements.txt`. z3 comes from the `z3-solver` package pinned there, and chwgen links the C++ API and library that the package ships (`z3/include`, `z3/lib/libz3.so`). `.ci/run` installs the Debian packages the build uses and then calls `make test`.

## 3. Tools

The project needs these tools on PATH or in place.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| IHP SG13G2 kit under `$PDK_ROOT` | template figures, rule values, DRC and LVS decks |
| cmake and g++ | chwgen |
| ngspice with the kit's PSP OSDI model | STR benches, the sizing sweep and their tests |
| python3 with venv | the template extractor, own checks and tests |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), with `openroad` on PATH | the central routed block (`make block`) and its ODB dump |

`signoff run signoff/central.toml` judges the central cells, and `signoff/cases.toml` the solver cases. The last line of a run is SIGNOFF PASS, SIGNOFF OPEN (all that fails is on the pending list, not signed off) or SIGNOFF FAIL. A run with `--only`, as CI makes on the cases, ends SIGNOFF PARTIAL when nothing outside the pending list fails.

## 4. Layout

| Folder | Contents |
|---|---|
| `tech/` | template extractor (KLayout Python) |
| `gen/` | chwgen sources and the generated template header |
| `cells/` | hand-written CDL, the STR stage groups (`groups/`) and per-cell solver limits |
| `benches/` | Metal3 ladder library, the OpenSTA path bench (`path/`), STR benches with the line length study and the `str_drive` attempt records (`str/`), the STR sizing sweep and the loop sizing on the wired stand-in (`str_sizing/`) |
| `block/` | the central routed block: an OpenROAD-flow-scripts design with its hooks, ODB dump and access-point report |
| `checks/` | pin access, area table, GDS and LEF read-back, the routed block's tracks and line |
| `lef/` | committed LEF abstracts |
| `signoff/` | configurations, locked limits copies, pending list |
| `tests/` | tests, `cases/` written here, `faults/` planted faults |
| `doc/` | design review table, specification and datasheets |
