Measured budget
===============

These times replace the estimates of the budget table in the plan for the parts that exist now. The build and sign-off figures come from one run on 2026-12-19, in a fresh clone of commit 44e277a, on the CI machine kind (8 cores reported by ``nproc``, 24 GiB). Each step ran once held to two cores with ``taskset -c 0,1`` and ``JOBS=2``, and once on all eight cores with ``JOBS=8``. The two build lines ran twice each, and both runs are given. ``signoff run`` starts its own tool processes, so its checks overlap and their times do not add up to the whole run.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
     - plan's estimate on 2 cores
   * - C++ build from an empty folder (``make tools``)
     - 41 s, 42 s
     - 19 s, 19 s
     - 6 min with the packages
   * - ``make library`` from an empty folder (tools and seven cells)
     - 41 s, 47 s
     - 20 s, 20 s
     - 1 min for cells and LEF
   * - unit tests (``make unit``)
     - 0.7 s
     - 0.5 s
     - 1 min
   * - glue tests (``make glue``, venv already made)
     - 1.4 s
     - 1.3 s
     -
   * - ``signoff run signoff/culvert.toml``, whole
     - 18 s
     - 10 s
     - 25 min with the router fault
   * - drc, seven cells
     - 16 s
     - 6 s
     - about 22 s a cell
   * - abutment
     - 17 s
     - 8 s
     -
   * - lvs
     - 3 s
     - 0.7 s
     -
   * - pex
     - 3 s
     - 0.7 s
     -
   * - lef, original, rebuilt
     - under 1 s
     - under 1 s
     -

``make library`` includes ``make tools``, and the two differ by less than the spread between repeated runs. Generating the seven cells alone (``culvert cell`` with every name) takes about 0.01 s on one core, so ``make library`` is almost all compile time. An earlier single run at commit 59e974b had put ``make library`` 1 s under ``make tools`` on eight cores, which was that spread.

The first ``make glue`` in a fresh clone also makes the venv and installs pytest, which took 8 s on two cores.

The kit's DRC takes about 1 s a cell here, far less than the 22 s that the plan assumed, because our cells are small and flat.

The whole of ``.ci/run``, on a clean clone of commit f686fcf with an empty HOME and including ``apt-get update`` and the package installs, took 155 s held to two cores (``taskset -c 0,1``, ``JOBS=2``) and 67 s on all eight. Characterisation was 46 s and 22 s of that. Before characterisation came, at commit 59e974b, it took 36 s on eight cores.

Characterisation
----------------

``culvert characterize signoff/culvert.toml`` ran in a fresh clone of commit 2a34bb4 after ``make library``, on 2026-12-19, once for all seven cells and once for each cell alone (``--only``), held to two cores with ``taskset -c 0,1`` and ``-j 2``, then on all eight cores with ``-j 8``. Both corners are in every run.

.. list-table::
   :header-rows: 1

   * - cells
     - ngspice runs
     - ``-j 2``
     - ``-j 8``
   * - culvert_inv_2
     - 2 full arcs, 2 leakage
     - 4.9 s
     - 5.7 s
   * - culvert_mux2_1
     - 8 full arcs, 8 screens, 2 leakage
     - 47.8 s
     - 27.8 s
   * - culvert_tiehi, culvert_tielo, culvert_tap, culvert_fill_1, culvert_fill_4
     - 2 leakage each
     - 0.2 s each
     - 0.1 to 0.2 s each
   * - all seven, one run
     - 10 full arcs, 8 screens, 14 leakage
     - 49.7 s
     - 31.9 s

A full 7 x 7 arc of culvert_mux2_1 takes about 10 s on one core and one of culvert_inv_2 about 5 s. All cores help less than the count suggests, because the screens must finish before the grouped arcs start, and the last arcs of the second phase run alone.

The plan budgets 15 minutes on 2 cores for the release 2 cells at two corners, from about 50 full arcs after screening at 32 s each. At the 10 s that our mux arcs take, 50 arcs need about 500 s of one core, or about 4 minutes on two, and twice that if the wider cells' arcs take twice as long. Screens add under 1 s each. So the budget holds with room to spare, as far as these cells can tell. The group count of mux4_1 is measured when it is built.

Not measured yet: block place and route, and the router fault's fresh compile inside ``signoff run``. Those parts are not built, and their lines of the plan's table stay estimates until they are.
