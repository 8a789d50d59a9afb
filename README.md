# culvert-mux

culvert-mux is a library of multiplexers and tri-state bus drivers for IHP SG13G2. The cells sit on our own 12-track row, 5.04 um tall, and are generated from source by `culvert`, a C++17 program that places symbolic cells, routes them on a grid and writes GDS, LEF and SVG with the rule values of the kit's KLayout technology. The template and the cell list are in `doc/spec.rst`.

| cell | function | built |
|---|---|---|
| culvert_inv_2 | Y = !A | yes |
| culvert_mux2_1 | X = S ? A1 : A0 | yes |
| culvert_tiehi, culvert_tielo | L_HI = 1, L_LO = 0 | yes |
| culvert_tap | ntap and ptap, also the row endcap | yes |
| culvert_fill_1, culvert_fill_4 | rails, NWell and pSD | yes |

`doc/spec.rst` fixes the template, the rule-by-rule stack and the cells, `doc/design_review.rst` keeps the review findings with the tests that cover them, and `doc/budget.rst` has the measured build and sign-off times.

The cells of later releases, the Liberty, Verilog and datasheet views, the corners of `make temps` and the routed blocks are listed in `signoff/pending` until they are built.

## Commands

```
make library    # builds culvert and every cell view under build/
make check      # unit and glue tests, a rebuild from source, then signoff run signoff/culvert.toml
```

`make views` copies the built LEF into `lef/`, where it is committed. CI never runs it, so the sign-off compares the committed views with the ones it has just built. `.ci/run` installs the Debian packages that these commands use, then runs `make check`.

## What the commands need

- `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. The installed kit carries no version number. The newest entry of its `CHANGELOG.md` is "[Unreleased] - 2024-10-14", and that is the kit we build against.
- CMake, g++ with C++17, and Boost (Graph, Polygon, JSON headers and Test).
- A Python 3 with the `klayout` module, given as `PYTHON_BASE=...` (the default is `$PYTHON_EXE`, else `python3`). `make check` makes a venv from it in `build/venv` and adds pytest from PyPI for the glue tests.
- `signoff`, the sign-off command of this machine. It runs the kit's KLayout DRC, Magic and Netgen for LVS and extraction, and ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is in `signoff/pending` with its reason.
