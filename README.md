# culvert-mux

culvert-mux is a library of multiplexers and tri-state bus drivers for IHP SG13G2. The cells sit on our own 12-track row, 5.04 um tall, and are generated from source by `culvert`, a C++17 program that places symbolic cells, routes them on a grid and writes GDS, LEF and SVG with the rule values of the kit's KLayout technology. The same program characterises them with ngspice on the netlists that `signoff extract` takes from the layouts, and writes their Liberty, Verilog and datasheets. The template and the cell list are in `doc/spec.rst`.

| cell | function | views |
|---|---|---|
| culvert_inv_2 | Y = !A | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_buf_4 | X = A | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_mux2_1 | X = S ? A1 : A0 | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_ebufn_4 | Z = A while TE_B = 0, else high-Z | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_tiehi, culvert_tielo | L_HI = 1, L_LO = 0 | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_tap | ntap and ptap, also the row endcap | GDS, LEF, Liberty, Verilog, datasheet |
| culvert_fill_1, culvert_fill_4 | rails, NWell and pSD | GDS, LEF, Liberty, Verilog, datasheet |

Liberty is built at typ_1p20V_27C and slow_1p08V_m40C (`lib/`), Verilog models are in `verilog/`, and one datasheet a cell is in `doc/datasheets/`. Our benches are in `benches/`, among them the high-Z bench of culvert_ebufn_4 and the drive study of the release 1 drivers against the kit's (`doc/studies/drivers.rst`). `doc/spec.rst` fixes the template, the rule-by-rule stack, the cells and the characterisation, `doc/design_review.rst` keeps the review findings with the tests that cover them, and `doc/budget.rst` has the measured build, characterisation and sign-off times.

The cells of later releases, the corners of `make temps` and the routed blocks are listed in `signoff/pending` until they are built.

## Commands

```
make library    # builds culvert, every cell, their extracted netlists, Liberty, Verilog, bench figures and datasheets under build/
make check      # unit and glue tests, a rebuild from source, then signoff run signoff/culvert.toml
```

The datasheets show the figures of the specification rows that hold each cell, which `make figures` takes from `signoff sim` of the benches. `make views` copies the built LEF, Liberty, Verilog, datasheets and layout pictures into `lef/`, `lib/`, `verilog/` and `doc/datasheets/`, where they are committed. CI never runs it, so the sign-off compares the committed views with the ones it has just built. `.ci/run` installs the Debian packages that these commands use, then runs `make check`.

## What the commands need

- `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. The installed kit carries no version number. The newest entry of its `CHANGELOG.md` is "[Unreleased] - 2024-10-14", and that is the kit we build against.
- CMake, g++ with C++17, Boost (Graph, Polygon, JSON headers and Test) and toml++ (Debian's `libtomlplusplus-dev`), which reads the signoff configuration for its corners.
- ngspice, which `culvert characterize` runs on the netlists of `signoff extract`.
- A Python 3 with the `klayout` module, given as `PYTHON_BASE=...` (the default is `$PYTHON_EXE`, else `python3`). `make check` makes a venv from it in `build/venv` and adds pytest from PyPI for the glue tests.
- `signoff`, the sign-off command of this machine. It runs the kit's KLayout DRC, Magic and Netgen for LVS and extraction, and ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is in `signoff/pending` with its reason.
