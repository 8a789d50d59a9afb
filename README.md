# culvert-mux

culvert-mux is a library of multiplexers and tri-state bus drivers for IHP SG13G2. The cells sit on our own 12-track row, 5.04 um tall, and are generated from source by `culvert`, a C++17 program that places symbolic cells, routes them on a grid and writes GDS, LEF and SVG with the rule values of the kit's KLayout technology. The same program characterises them with ngspice on the netlists that `signoff extract` takes from the layouts, and writes their Liberty, Verilog and datasheets. The template and the cell list are in `doc/spec.rst`.

| cell | function | views |
|---|---|---|
| culvert_inv_2 | Y = !A | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_buf_4 | X = A | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_mux2_1 | X = S ? A1 : A0 | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_mux2_4 | X = S ? A1 : A0, four times the output drive | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_mux4_1 | X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_mux2p_1 | X = S ? A1 : A0, a pass-transistor mux with a level restorer | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_ebufn_4 | Z = A while TE_B = 0, else high-Z | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_einvn_8 | Z = !A while TE_B = 0, else high-Z | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_tiehi, culvert_tielo | L_HI = 1, L_LO = 0 | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_tap | ntap and ptap, also the row endcap | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_fill_1, culvert_fill_4 | rails, NWell and pSD | GDS, LEF, Liberty, Verilog, datasheet |

Liberty is built at typ_1p20V_27C and slow_1p08V_m40C (`lib/`), Verilog models are in `verilog/`, and one datasheet a cell is in `doc/datasheets/`. Our benches are in `benches/`, among them the high-Z benches of culvert_ebufn_4 and culvert_einvn_8, the drive study of our drivers against the kit's (`doc/studies/drivers.rst`) the mux study with its state leakage bench (`doc/studies/muxes.rst`) and the pass-mux study (`doc/studies/passmux.rst`). `doc/spec.rst` fixes the template, the rule-by-rule stack, the cells and the characterisation, `doc/design_review.rst` keeps the review findings with the tests that cover them, and `doc/budget.rst` has the measured build, characterisation and sign-off times.

The cells of later releases, the corners of `make temps` and the bus selector block are listed in `signoff/pending` until they are built.

## Commands

```
make library    # builds culvert, every cell, their extracted netlists, Liberty, Verilog, bench figures and datasheets under build/
make block      # places and routes blocks/tiny in OpenROAD-flow-scripts, into build/block/tiny/
make check      # unit and glue tests, the tiny block, a rebuild from source, then signoff run signoff/culvert.toml
```

The datasheets show the figures of the specification rows that hold each cell, which `make figures` takes from `signoff sim` of the benches. `make views` copies the built LEF, Liberty, Verilog, datasheets and layout pictures into `lef/`, `lib/`, `verilog/` and `doc/datasheets/`, where they are committed. CI never runs it, so the sign-off compares the committed views with the ones it has just built. `.ci/run` installs the Debian packages that these commands use, then runs `make check`.

## What the library does not do yet

- Yosys cannot map RTL onto the library. With `abc -liberty lib/culvert_typ_1p20V_27C.lib`, ABC finds no two-input gate among culvert_inv_2, culvert_buf_4 and culvert_mux2_1 and stops on an assertion in `Nf_ManCutMatch` (seen with Yosys 0.69 on a three-input AND-OR). Blocks are given as structural netlists, as `blocks/tiny` is, until the library has a synthesis recipe.
- The GDS of the cells is not in the repository. `make library` builds it into `build/gds/`, and it is never committed.
- culvert_mux4_1 has Metal2 on tracks 9 and 10, which its LEF carries as OBS. A block router reaches its pins on Metal2 from below track 8 or through Via2. Every other cell leaves Metal2 free.
- There is no antenna diode cell. Every signal pin carries its antenna figures in the LEF, and `check_antennas` finds no violation on the tiny block, but a block that has one cannot repair it yet.

## Routed block

`blocks/tiny` is a structural netlist of 26 cells that uses every row cell. Two 4-bit sources and a parking driver share a 4-bit three-state bus, one three-state driver of each per bit, and culvert_buf_4 drives each bit out. The drivers are culvert_ebufn_4, except bit 0 of source a, which goes through culvert_inv_2 and culvert_einvn_8. The enables are decoded so that one driver of each bit is on once they settle. The decode does not break before make, so at a hand-over two drivers of a bit are on together for a short time, longest when source b hands over in the cold. culvert_mux2_1 decodes the enables of source a and culvert_mux2p_1 those of source b, and culvert_mux2_4 drives the parking drivers' enable. culvert_mux4_1 picks one bus bit onto a fifth output.

| port | direction | function |
|---|---|---|
| a[3:0] | input | source a, on the bus while enable = 1 and select = 0 |
| b[3:0] | input | source b, on the bus while enable = 1 and select = 1 |
| select | input | picks the source |
| enable | input | 0 parks the bus at 0 through culvert_tielo |
| pick[1:0] | input | the bus bit that `picked` shows |
| y[3:0] | output | the bus, buffered |
| picked | output | bus[pick] |

`make block` runs the installed OpenROAD-flow-scripts (`$FLOW_HOME`) with our platform folder `flow/platform/` as `PLATFORM_DIR`, stage by stage, and prints each stage as it starts. The platform reads the kit's technology LEF from `$PDK_ROOT`, our `lef/`, the typical Liberty in `lib/` and the cell GDS in `build/gds/`, which `make block` builds first. It writes `build/block/tiny/6_final.odb` and `6_final.gds`, which `[routed]` in `signoff/culvert.toml` names, and a pin access report in `build/block/tiny/reports/pin_access.txt`.

Where we depart from the flow as installed:

- Synthesis is not run. The netlist is given as `SYNTH_NETLIST_FILES`, and `blocks/tiny/keep.tcl` marks every instance dont_touch before the floorplan, because OpenROAD's dead logic pass keeps only one driver of a shared three-state net.
- Antenna repair is skipped before and after detailed routing (`SKIP_ANTENNA_REPAIR` and `SKIP_ANTENNA_REPAIR_POST_DRT`), because the library has no diode cell. The glue test `test_antennas` runs `check_antennas` on the routed block instead.
- ORFS's `make drc` and `make lvs` are not run. Its `make lvs` fails as installed. The routed check of `signoff run` runs the kit's KLayout DRC and Magic and Netgen LVS on the block.
- Our own Tcl gives the parts that a platform holds: tracks on the template's grid (`make_tracks.tcl`), taps and endcaps (`tapcell.tcl`), Metal1 followpins tied to TopMetal1 straps with no straps on Metal2 to Metal4 (`pdn.tcl`), wire parasitics taken from the technology LEF (`setRC.tcl`) and the access point of every pin after detailed routing (`pin_access.tcl`).
- The GDS is merged with the kit's own KLayout technology and layer map from `$PDK_ROOT`.

`flow/tap_pitch.py` (run with `openroad -python`) checks that every row starts and ends with culvert_tap and that the tap strips along each rail lie at most 15 um apart. `flow/pin_access.py` reads the detailed router's log. The glue tests run both on the routed block.

## What the commands need

- `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. The installed kit carries no version number. The newest entry of its `CHANGELOG.md` is "[Unreleased] - 2024-10-14", and that is the kit we build against.
- CMake, g++ with C++17, Boost (Graph, Polygon, JSON headers and Test) and toml++ (Debian's `libtomlplusplus-dev`), which reads the signoff configuration for its corners.
- ngspice, which `culvert characterize` runs on the netlists of `signoff extract`.
- A Python 3 with the `klayout` module, given as `PYTHON_BASE=...` (the default is `$PYTHON_EXE`, else `python3`). `make check` makes a venv from it in `build/venv` and adds pytest from PyPI for the glue tests.
- OpenROAD-flow-scripts at `$FLOW_HOME`, with `openroad`, `yosys` and `klayout` on the PATH and GNU `time` (Debian's `time`), which the flow uses to time its steps. The flow's Python is `PYTHON_BASE` and needs PyYAML.
- `signoff`, the sign-off command of this machine. It runs the kit's KLayout DRC, Magic and Netgen for LVS and extraction, and ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is in `signoff/pending` with its reason.
