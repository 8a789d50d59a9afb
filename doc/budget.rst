Measured budget
===============

These times replace the estimates of the budget table in the plan for the parts that exist now. They come from one run on 2026-12-19, in a fresh clone of commit 44e277a, on the CI machine kind (8 cores reported by ``nproc``, 24 GiB). Each step ran once held to two cores with ``taskset -c 0,1`` and ``JOBS=2``, and once on all eight cores with ``JOBS=8``. The two build lines ran twice each, and both runs are given. ``signoff run`` starts its own tool processes, so its checks overlap and their times do not add up to the whole run.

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

The kit's DRC takes about 1 s a cell here, far less than the 22 s that the plan assumed, because our cells are small and flat. The whole of ``.ci/run`` on a clean clone with an empty HOME took 36 s on eight cores at commit 59e974b, including ``apt-get update`` and the package installs.

Not measured yet: characterisation, block place and route, and the router fault's fresh compile inside ``signoff run``. Those parts are not built, and their lines of the plan's table stay estimates until they are.
