# chase-wire

chase-wire is a cell library for IHP SG13G2 that speeds up long Metal3 to Metal5 nets in digital blocks. It holds inverter and buffer repeaters, a clock buffer, self-timed regenerators and a transparent repeater. Every layout is placed and routed by an SMT model in a C++17 generator (`chwgen`) and solved with z3. Back-end teams use the LEF, Liberty, Verilog and GDS in an OpenROAD flow beside `sg13g2_stdcell`.

## 1. State

Four cells are built. The widths below are the result lines that chwgen writes to `build/solve/CELL/result.txt` in `make cells`, and `checks/area.py` prints the same comparison. The inverter and the buffer are as wide as their kit cells. The self-timed regenerators are far wider than the kit buffer of their driver width, which `checks/area.py` prints as misses.

| Cell | Function | Width | Kit cell |
|---|---|---|---|
| chw_inv_4 | Y = !A | 6 sites | sg13g2_inv_4, 6 sites |
| chw_buf_8 | X = A | 13 sites | sg13g2_buf_8, 13 sites |
| chw_str_1 | self-timed regenerator on A | 45 sites | sg13g2_buf_2, 5 sites |
| chw_str_2 | self-timed regenerator on A, double driver | 57 sites | sg13g2_buf_4, 8 sites |

All four pass drc, abutment, lvs, pex, lef and original in `signoff run signoff/central.toml`. The STR cells come with a sizing study (`benches/str_sizing/report.rst`) and draft datasheets (`doc/datasheets/`), and every STR row of the specification runs on their extracted netlists at both corners. On SG13G2 Metal3 they do not speed up the lines studied. Two rows are missed after extraction: `str_drive` on the 0.5 and 2 mm lines, and `str_width` at ss, where the layout's wiring stretches the pulse to 774 to 881 ps against the 600 ps limit.

chwgen solves one model of placement and routing per width, from a lower bound up, on z3's finite-domain core. It routes on the six usable Metal1 tracks, adds vertical Metal2 between two trunks of a net only where Metal1 falls short, can stack an NMOS and a PMOS of two gate nets in one column on split poly, and widens the Activ at the contacts of fingers under 0.30 um. A cell whose CDL has a `*.GROUPS` line, as the STR cells have, is solved as stage groups (`cells/groups/`), each a cell of its own with the nets between groups on fixed tracks (`*.PASS` lines). A second small z3 problem then sets the order and flips of the groups so that those tracks meet at every boundary, and the groups are joined side by side. A group whose problem is unchanged keeps its saved model. `chwgen --from-model build/solve/CELL` writes the GDS and LEF again from the saved models without solving, and gives the same bytes as the solved run. The solver cases (`tests/cases/chwgen/`) and the STR stage groups are laid out by `make chwgen-cases` and judged by `signoff run signoff/cases.toml`.

Everything else in the plan is listed in `signoff/pending`, which CI prints.

## 2. Use

Two commands cover set-up and use.

    make         # builds the cells and signs them off
    make test    # runs every test, the own checks and every sign-off configuration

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

`signoff run signoff/central.toml` judges the central cells, and `signoff/cases.toml` the solver cases. The last line of a run is SIGNOFF PASS, SIGNOFF OPEN (all that fails is on the pending list, not signed off) or SIGNOFF FAIL. A run with `--only`, as CI makes on the cases, ends SIGNOFF PARTIAL when nothing outside the pending list fails.

## 4. Layout

| Folder | Contents |
|---|---|
| `tech/` | template extractor (KLayout Python) |
| `gen/` | chwgen sources and the generated template header |
| `cells/` | hand-written CDL, the STR stage groups (`groups/`) and per-cell solver limits |
| `benches/` | Metal3 ladder library, STR benches (`str/`) and the STR sizing sweep (`str_sizing/`) |
| `checks/` | pin access, area table, GDS and LEF read-back |
| `lef/` | committed LEF abstracts |
| `signoff/` | configurations, locked limits copies, pending list |
| `tests/` | tests, `cases/` written here, `faults/` planted faults |
| `doc/` | design review table, specification and datasheets |
