# Central routed block

`block/` is an OpenROAD-flow-scripts design on the `ihp-sg13g2` platform that places and routes the four central cells beside kit cells, with a Metal3 line of at least 200 um. `signoff run signoff/central.toml` reads its final ODB and GDS in the `routed` check. The chase-wire architecture, Section 7, describes the block. This page says how it is built.

    make block         # the flow into build/block/, then the track and line checks
    make block-stock   # the same block on the platform's own tracks, for comparison (not in CI)

`make block` empties `build/block/` and runs the flow there (`WORK_HOME`) with `NUM_CORES` set to the machine's core count, or to `JOBS` when it is given. The flow's log is `build/block/flow.log`. The final files are in `build/block/results/ihp-sg13g2/chw_central/base/`. After the flow, `block/dump_block.py` (OpenROAD's Python) writes the rows, tracks and line wiring of the final ODB to `build/block/dump.json`, and two own checks read it:

- `checks/block_tracks.py` compares the Metal2 and Metal1 track grids with the template header (`m2_pitch`, `m2_offset`, `m1_pitch`, `m1_offset`) from the origin of every row.
- `checks/block_line.py` checks the line on Metal3 and its tap, and prints the line's extracted capacitance from the flow's SPEF beside a hand figure.

Either check failing fails `make block`. `tests/test_block.py` holds both checks and the dump.

## Files

| File | Use |
|---|---|
| `config.mk` | the design, with its netlist, library, die and hooks |
| `chw_central.v` | structural netlist of library cells, read in place of synthesis (`SYNTH_NETLIST_FILES`) |
| `constraint.sdc` | a driving cell on the input, a load on the output and a bound on the path, with no clock |
| `freeze.tcl` | before the floorplan, connects the supplies and then sets every instance and the line `dont_touch` |
| `place_line.tcl` | after the floorplan, fixes the line's three cells in the middle row |
| `make_tracks.tcl` | tracks at the tech LEF pitches, on the rows' site grid |
| `pdn.tcl` | the platform's grid without its TopMetal2 straps |
| `route_line.tcl` | after global routing, routes the line alone and then draws the tap to chw_str_1 |
| `dump_block.py` | the routed ODB as JSON for the own checks |
| `access_points.py` | the router's access points on each pin of the named instances |

## Netlist

Port `a` drives chw_buf_8, then chw_inv_4, then the line driver `sg13g2_inv_4`. The line (net `line`) runs from the driver to the receiver `sg13g2_inv_1`, and chw_str_1 hangs on it at mid-line. The receiver drives port `y`, and chw_str_2 hangs on that net. There is no clock and no clock tree.

## Library

The library is added through the platform's variables. `ADDITIONAL_LEFS` and `ADDITIONAL_GDS` name the cells as now drawn (`build/lef/`, `build/gds/`). `ADDITIONAL_TYP_LIBS` and `ADDITIONAL_SLOW_LIBS` name the central Liberty files (`lib/central/`), which the platform adds to its typical and slow lists.

## Frozen instances

`freeze.tcl` runs before the floorplan. It first connects VDD and VSS of every instance (`add_global_connection`, `global_connect`), and only then sets every instance and the net `line` `dont_touch`. A frozen instance is skipped by the later supply connection of the power grid step, so freezing first would leave the chw cells' VDD and VSS off the netlist, which LVS refuses (chase-wire architecture, Section 7). The freeze also keeps the floorplan step's buffer removal from taking chw_buf_8 out, and the resizer from changing the line's cells or buffering the line.

## Die and placement

The die is 251.52 um by 49.14 um. The core is 216 um (450 sites) by three rows, inside the platform's supply rings. Its lower left corner (17.76 um, 18.9 um) is a whole number of sites and rows from the die origin. `place_line.tcl` fixes the driver one site into the middle row. It fixes the receiver so that its input pin lies at least `LINE_UM` (205 um) past the driver's output pin, and it fixes chw_str_1 with its centre at the midpoint between the two pins. All three cells take the row's orientation. The other cells are placed by the flow.

The platform's power grid script puts TopMetal2 straps 13.6 um into the core, and a core three rows high has no room for them (PDN-0185). `pdn.tcl` is the platform's grid without those straps. The rings, the Metal1 rails on every row, the TopMetal1 straps and their connections are as the platform draws them, and the rings' TopMetal2 sides join the TopMetal1 straps.

## Tracks

`make_tracks.tcl` reads each routing layer's PITCH and OFFSET from the tech LEF as loaded, and makes that layer's tracks at that pitch in both directions. Every grid passes through the first row's origin, shifted by the layer's LEF offset, so that the Metal2 tracks lie on the site grid and the Metal1 and Metal3 tracks on the rows. This gives Metal2 and Metal4 at 0.48 um and Metal1, Metal3 and Metal5 at 0.42 um. The platform's `make_tracks.tcl` swaps them (Metal2 at 0.42 um, Metal1 and Metal3 at 0.48 um), so a chw pin whose landings were found on the 0.48 um Metal2 grid of the chase-wire architecture, Section 2, would meet another grid in the block (chase-wire design review, finding 4).

## The line on Metal3 alone

OpenROAD here has no layer range for one net (`set_routing_layers` takes only `-signal` and `-clock`), and a layer range would not be enough anyway. Routed with the other nets, the line's two halves each end on chw_str_1's pin, which is a Metal1 bar 13.6 um long, and the router joins them through that bar. In the first run of this block the line ran 96 um on Metal3 at one track, dropped into chw_str_1's Metal1 pin, and came up 12.5 um further on at another track. So the line is pre-routed in two passes.

`route_line.tcl` runs after the flow's global routing (`POST_GLOBAL_ROUTE_TCL`):

1. It takes chw_str_1's pin A off the net. The net then joins only the driver and the receiver.
2. It sets the signal layers to Metal2 and Metal3, in which Metal3 is the only horizontal layer, and runs global and detailed routing.
3. It removes the wiring of every other net and puts chw_str_1's pin back on the line.
4. It adds the tap as the detailed router would draw it. At the router's preferred access point of chw_str_1/A there is a Via1 (Via1_XY), and a Metal2 drop goes from there to the Metal3 run above it, where there is a Via2 (Via2_YX).
5. It restores the signal layers (Metal2 to Metal5) and runs global routing again for every net.

The flow's detailed routing then keeps the line's wire as routed and routes the other nets. A stacked Via1 and Via2 tap with no Metal2 between them breaks the Metal2 minimum area, and the detailed router then routes the line again. `checks/block_line.py` fails in that case and in every other case where the line is not as drawn here.

`checks/block_line.py` asks that the line's own wire join the driver's pin to the receiver's pin. It finds the shortest such path through the wire's segments and vias. Cell pins do not count as wire, so a route through chw_str_1's pin fails. From the path's first Metal3 point to its last it must stay on Metal3 and be at least 200 um long (chase-wire architecture, Section 7). The hook-ups at either end may leave Metal3 for at most one row height. chw_str_1's pin must hang on the same wire, and chw_str_1's cell must span the line's midpoint.

## Figures

In `make block JOBS=2` in the `.ci/run` of commit 60d3c9e, alone on two cores of this machine, the flow took 56 s. Detailed routing ended its first iteration with 0 violations, and `checks/block_line.py` printed the following:

    line: 204.96 um on Metal3 from (20.16, 23.52) to (225.12, 23.52) um; hook-ups to u_drv/Y and u_rcv/A 0 and 1.26 um off Metal3
    u_str1/A taps the line at x = 127.68 um (midpoint 122.64 um) through 1.26 um of Metal2
    line: extracted 16.43 fF, by hand 18.86 fF (204.96 um of Metal3 at the header's C per um), ratio 0.87

The extracted figure is OpenRCX's total for the net in the flow's SPEF, with the platform's extraction rules. The hand figure is the Metal3 length times the capacitance per um that the header takes from the tech LEF (about 92 fF/mm to ground at minimum width). The check fails when the ratio leaves 0.5 to 2.

`block/access_points.py` on the placed block (`4_cts.odb`) runs the router's pin access for one instance at a time. Each row below gives the counts from the router's log for one instance, on the placed blocks of `make block` and `make block-stock` with the layouts of commit 60d3c9e. The report also prints the access point that the ODB keeps for each pin.

| Instance | Cell | Generated, tech LEF tracks | Valid via points, tech LEF tracks | Generated, stock tracks | Valid via points, stock tracks |
|---|---|---:|---:|---:|---:|
| u_buf | chw_buf_8 (A, X) | 26 | 25 | 23 | 17 |
| u_inv | chw_inv_4 (A, Y) | 16 | 13 | 12 | 8 |
| u_str1 | chw_str_1 (A) | 27 | 14 | 57 | 12 |
| u_str2 | chw_str_2 (A) | 54 | 36 | 65 | 3 |
| u_drv | sg13g2_inv_4 (A, Y) | 13 | 11 | 9 | 8 |
| u_rcv | sg13g2_inv_1 (A, Y) | 36 | 34 | 35 | 30 |

No pin was left without an access point on either grid, and none was planar. On the stock tracks (`make block-stock JOBS=2`, run alone on two cores) the flow took 66 s. Pin access took 2 s in each of global and detailed routing, against under 1 s on the tech LEF tracks. Detailed routing also ended with 0 violations. `checks/block_tracks.py` fails that block (Metal2 at 420 DBU against the header's 480), and its line passes `checks/block_line.py` (204.96 um of Metal3, extracted 17.20 fF). The routed check was not run on the stock block.
