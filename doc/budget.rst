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
   * - ``make library`` from an empty folder (tools and seven cells, before characterisation)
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

The whole of ``.ci/run``, on a clean clone of commit 84a9e0f (nine cells and four planted faults) with an empty HOME and including ``apt-get update`` and the package installs, took 321 s held to two cores (``taskset -c 0,1``, ``JOBS=2``) and 179 s on all eight. Characterisation was 97 s and 37 s of that, and the faults check 86 s and 74 s. On the same clone held to two cores, ``make figures`` (five ``signoff sim`` runs) took 13 s and ``signoff run signoff/culvert.toml`` alone 104 s.

With the routed tiny block, ``.ci/run`` on a clean clone of commit 083f224 with an empty HOME, held to two cores, took 333 s, and 327 s at commit 15f2a63, where the block's core was wider. Both are far inside the 60 minute limit. ``make block`` is about 20 s of that (next section), and the routed check added 21 s to ``signoff run``, which it runs beside the other checks.

Earlier runs for comparison: 155 s on two cores and 67 s on eight at commit f686fcf (seven cells, one fault), and 36 s on eight cores at commit 59e974b, before characterisation.

Library build with characterisation
-----------------------------------

The table above predates characterisation. We measured ``make library`` again on 2026-12-20, in a fresh clone of commit 2587026 (nine cells, Liberty at both CI corners, Verilog, the five benches of ``make figures`` and the datasheets), after ``make clean``. Each line is one run on the CI machine kind with nothing else running, held to two cores with ``taskset -c 0,1`` and ``JOBS=2``, or on all eight cores with ``JOBS=8``. The characterisation time is the one that ``culvert characterize`` prints.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
   * - ``make library`` from an empty folder
     - 348 s
     - 147 s
   * - characterisation within it
     - 200 s
     - 79 s
   * - ``make tools`` from an empty folder
     - 107 s
     -

Characterisation took 200 s where the same nine cells took 97 s at commit 84a9e0f. On the same machine and day, ``culvert characterize --only`` held to two cores took 8.6 s for culvert_inv_2 and 77.8 s for culvert_mux2_1, against 4.9 s and 47.8 s in the table below, so this machine ran the same work 1.6 to 1.8 times slower than the one of the earlier runs. The compile took 107 s where it took 41 s at commit 44e277a, which also had no characteriser, Liberty, Verilog or datasheet writer yet. The times of different days are therefore not comparable line by line. A first run of the same ``make library`` held to two cores, while ``.ci/run`` held the other six, took 398 s with 219 s of characterisation. That ``.ci/run`` took 449 s on six cores and ended in SIGNOFF OPEN, with only the three pass-mux rows of the lock open.

With the eleven cells of step 5 so far (culvert_mux2_4 and culvert_einvn_8 added, culvert_mux4_1 not yet built), ``make library JOBS=8`` after the tools were built took 481 s on all eight cores with nothing else running, of which ``culvert characterize`` printed 384 s for 74 ngspice runs. The longest single runs were the full A to Z arcs of culvert_einvn_8 (182 s at the typical corner) and the full arcs of culvert_mux2_4 (about 85 s each), so characterisation no longer shrinks much with more cores.

``.ci/run`` on a clean clone of commit 557833a with an empty HOME took 1019 s on eight cores, while a ``make library JOBS=5`` of the next change ran beside it for most of that time, so it is an upper bound. The enable decks of that next change run 1.9 ns longer for the parking phase. Its ``make library`` took 536 s with ``JOBS=5`` (453 s of characterisation), beside that ``.ci/run``. ``.ci/run`` on a clean clone of that change, commit d7c1385, with an empty HOME and nothing else running, took 752 s on eight cores, with 282 s of characterisation and 172 s for the faults check.

With all twelve cells of step 5 (culvert_mux4_1 added), ``make library JOBS=8`` after the tools were built took 450 s on eight cores, of which ``culvert characterize`` printed 354 s for 240 ngspice runs. A unit test build ran beside it for under a minute. culvert_mux4_1 brings 166 of the runs, most of them short screening runs of its select arcs, so the total grew less than the count. The longest runs are still the full arcs of culvert_einvn_8 (99 s at the typical corner in this run). ``signoff run signoff/culvert.toml --only faults`` on that build took 120 s for the four faults. ``.ci/run`` on a clean clone of commit 9ffba64 with an empty HOME took 1054 s on eight cores and ended in SIGNOFF OPEN with only the three pass-mux rows of the lock open. It had 461 s of characterisation and 140 s for the faults check, while two schematic-level ngspice studies of the next step ran beside it, so the time is an upper bound.

With culvert_mux2p_1 added (thirteen cells), ``make library JOBS=8`` took 516 s on eight cores with nothing else running, of which ``culvert characterize`` printed 386 s for 258 ngspice runs. culvert_mux2p_1's rising arcs at slow_1p08V_m40C take more than the first settle time and run their points again with longer ones, so its full arcs there took 36 to 39 s each. ``signoff run signoff/culvert.toml`` on that build took 262 s and ended in SIGNOFF PASS, with 151 s for the faults check. ``.ci/run`` on a clean clone of commit 421dad8 with an empty HOME took 885 s on eight cores, with 421 s of characterisation and 113 s for the faults check, and ended in SIGNOFF PASS. Short glue test runs of under ten seconds ran beside it.

With every side state run over the whole grid, ``.ci/run`` on a clean clone of commit ac7ad95 with an empty HOME took 2166 s on eight cores with nothing else running, and ended in SIGNOFF PASS. Characterisation took 1163 s for 218 ngspice runs, the glue tests 273 s (most of it ``test_when_groups``) and the faults check 217 s.

Characterisation
----------------

``culvert characterize signoff/culvert.toml`` ran in a fresh clone of commit 2a34bb4 after ``make library``, on 2026-12-19, once for all seven cells and once for each cell alone (``--only``), held to two cores with ``taskset -c 0,1`` and ``-j 2``, then on all eight cores with ``-j 8``. Both corners are in every run. The rows of culvert_buf_4 and culvert_ebufn_4 and of all nine cells come from the clean clones of commit 84a9e0f above, the two single cells held to two cores after ``.ci/run``, and all nine inside ``.ci/run``.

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
   * - culvert_buf_4
     - 2 full arcs, 2 leakage
     - 9.8 s
     -
   * - culvert_ebufn_4
     - 2 full arcs, 4 enable, 4 disable, 2 output capacitance, 2 leakage
     - 41.0 s
     -
   * - culvert_tiehi, culvert_tielo, culvert_tap, culvert_fill_1, culvert_fill_4
     - 2 leakage each
     - 0.2 s each
     - 0.1 to 0.2 s each
   * - all seven, one run (2a34bb4)
     - 10 full arcs, 8 screens, 14 leakage
     - 49.7 s
     - 31.9 s
   * - all nine, one run (84a9e0f)
     - 14 full arcs, 4 enable, 4 disable, 8 screens, 2 output capacitance, 18 leakage
     - 96.7 s
     - 36.8 s

A full 7 x 7 arc of culvert_mux2_1 takes about 10 s on one core and one of culvert_inv_2 about 5 s. The A arc of culvert_ebufn_4 takes about 19 s, because its load index goes to 1.2 pF and the settle time grows with the load. An enable run takes about 10 s and a disable run under 2 s, because it runs only the seven slews with no load. In those runs all cores helped less than the count suggests, because the screens had to finish before the grouped arcs started, and the last arcs of the second phase ran alone.

The plan budgets 15 minutes on 2 cores for the release 2 cells at two corners, from about 50 full arcs after screening. Screening has gone, because a group written from one member missed its slowest member away from the screened points. Every side state now runs the whole grid, which with thirteen cells is 218 ngspice runs, 128 of them the arcs of culvert_mux4_1's 64 side states at the two corners. In ``.ci/run`` on a clean clone of commit ac7ad95, with nothing else running, ``culvert characterize`` took 1163 s on eight cores, and its runs added up to 8615 s of one core, 5992 s of them culvert_mux4_1's. Two cores would need at least 72 minutes (not measured there), so the budget is not kept and stands in ``signoff/pending`` as ``brief:budget:characterisation``. culvert_mux4_1 has eight when groups on its select arcs (six on S0 and two on S1) and none on its data arcs, and culvert_mux2_4 has two on each of its three pins.

Fault runs
----------

The faults check plants each entry in a copy of the project and its build and runs the check that it names.

.. list-table::
   :header-rows: 1

   * - run
     - time
     - where
   * - faults check, four entries
     - 86 s on two cores, 74 s on eight
     - inside ``.ci/run`` at commit 84a9e0f, as above
   * - ``router_shared_point`` build alone (fresh CMake folder, compile with ``JOBS=2``, every cell)
     - about 75 s on two cores
     - a copy of the working tree before commit 84a9e0f, run once outside signoff
   * - ``mux2_pin_swap``, ``ebufn_enable_cut`` and ``ebufn_enable_cut_highz`` together
     - 24 s on two cores
     - ``signoff run --only faults`` in a copy of the working tree before commit 84a9e0f

The router fault's compile is most of the check, and it compiles with two jobs whatever the machine has. The plan estimated 1 minute for it.

Routed block
------------

``make block`` takes ``blocks/tiny`` through ORFS with ``flow/platform/``. The figures below come from the run inside ``.ci/run`` on the clean clone of commit 083f224, held to two cores. The times come from four more runs of ``make block`` in the same clone after an empty ``build/block``, two held to two cores (``taskset -c 0,1``, ``JOBS=2``) and two on all eight (``JOBS=8``). The run in ``.ci/run`` and the last of the four gave the same router passes.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - core
     - 33.60 x 25.20 um, 846.72 um2, five rows of 70 sites
   * - cells
     - 24 of the netlist, 10 endcaps and 7 inner taps (all culvert_tap), 39 fill
   * - utilisation
     - 66 % with the netlist's cells alone, 80 % with the taps
   * - wirelength after detailed routing
     - 436 um (269 um on Metal2, 166 um on Metal3), 784 um in the global router's estimate
   * - detailed router violations after each pass
     - 2, 3, 0
   * - pin access
     - 62 signal pins, none off track and none without an access point. The router's own count is 60 pins of unique cells, none without access.
   * - widest tap gap along a rail
     - 14.40 um on each of the six rails
   * - ``make block``, two cores
     - 20.8 s, 20.1 s
   * - ``make block``, eight cores
     - 21.3 s, 21.8 s

The flow does not get faster with more cores, because a block this small is almost all start-up of OpenROAD and the Makefile for each step. The plan estimated 5 minutes for the block on two cores.
