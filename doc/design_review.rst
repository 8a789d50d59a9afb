Design review findings
======================

Two reviews of the plan came before the design work, and a review of release 1 followed it. These tables keep each finding with the case that fails, what we changed, and the test or run that covers it now. A finding whose part is not built yet names the step of the order of work that brings it, and its open items stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - With 1.3 um NMOS and 1.9 um PMOS fingers only two poly-contact rows fit in the channel, and pads on adjacent rows of one column are 0.12 um apart (Gat.b 0.18), so split gates cannot be drawn.
     - Channel tracks 4, 5 and 6 for poly contacts, split gates only on tracks 4 and 6, tracks 1 and 11 kept for rail straps. The grid predicate refuses contacts on adjacent rows of a column. The bands moved once more with the second review (case 2 below).
     - ``test_template`` recomputes the stack from the kit's rule file. ``signoff run`` drc passes on culvert_mux2_1, whose gate columns 5 and 7 are split, and on culvert_ebufn_4, whose enable columns 7 and 13 are split.
   * - R2
     - serious
     - A row that starts with a logic cell leaves P+ Activ 0.105 um from the row end, under NW.c and pSD.c, and the first tap can sit 30 um in.
     - culvert_tap is also the endcap, and its ntap stays 0.24 um from its sides. ``signoff/culvert.toml`` names it as tap and endcap.
     - The tap's strips are checked by the glue test ``test_layouts``. ``signoff run`` routed passes the kit's DRC on the tiny block, and ``test_block`` finds culvert_tap at both ends of each of its five rows. In that block the placer left at least one site beside every endcap, so no logic cell touches an endcap there. An inner tap, which is the same cell, sits directly left of a logic cell in the rows at y = 15.12 and 25.20 um, and directly right of one in the rows at 5.04, 10.08 (flipped), 15.12 and 25.20 um. abutment checks the tap against every row cell in every flip. A logic cell against an endcap in a routed block is still to be seen.
   * - R3
     - serious
     - A vertical Metal2 power strap takes the only access track of every pin under it.
     - No straps on Metal2 to Metal4 in the block flow.
     - ``flow/platform/pdn.tcl`` ties the Metal1 followpins by via stacks to TopMetal1 straps and draws nothing on Metal2 to Metal4. The tiny block routes with no violation left after the detailed router's third pass (2, 3 and 0 after each), every pin reaches an access point on its Metal2 track (``flow/pin_access.py``), and ``signoff run`` routed passes its DRC and LVS.
   * - R4
     - serious
     - Generators wrote into the committed view folders, so the rebuilt check compared a file with itself.
     - ``culvert`` writes ``build/`` only. ``make views`` copies LEF into ``lef/`` and CI never runs it.
     - The glue test ``test_rebuilt_lef`` moves pin A of culvert_inv_2 in a copy of its ``.sym`` and shows that the rebuilt LEF no longer equals the committed one. ``signoff run`` rebuilt compares ``lef/``, ``lib/``, ``verilog/`` and ``doc/datasheets/`` with what ``make library`` has just written under ``build/``.
   * - R5
     - moderate
     - Side states where the output cannot move make the measure fail, so no Liberty is written.
     - Only side states where the output depends on the pin, and data arcs of three-state outputs with the driver on.
     - ``test_function`` enumerates the side states of culvert_mux2_1 (A0 only with S low, A1 only with S high, S only where A0 and A1 differ, in two senses) and of a three-state buffer (data arcs with the driver on, enable and disable arcs from TE_B). ``make library`` characterises culvert_mux2_1 and culvert_ebufn_4 at both CI corners, the latter with its A arc run with TE_B low and its enable and disable arcs from TE_B, and ``signoff run`` arcs passes on both.
   * - R6
     - serious
     - The internal high level was read after the restorer had pulled N to VDD.
     - The pass level is read with NB held at VDD, and the restored level is a figure of its own.
     - ``benches/passmux.sp`` holds NB of culvert_mux2p_1 with a source on ``xmux2p_pass.nb``. ``signoff run`` spec gives high_margin_v 0.355 V at slow_1p08V_m40C and -40 C (at least 0.20 V) and restored_deficit_v under 1 uV. ``test_passmux`` compares the pass level with the pass device alone, within 80 mV, the restoring inverter's gate current taking about 47 mV.
   * - R7
     - moderate
     - In the static muxes N falls when the selected input rises, so the figure read 0 V.
     - Each figure is taken on the edge that drives N high.
     - ``benches/passmux.sp`` reads ``x_n`` of culvert_mux2_1 and ``net6`` of sg13g2_mux2_1 10 ns after the falling edge of A0. Both read VDD at every corner, and ``test_passmux`` checks it.
   * - R8
     - serious
     - The pass mux is slowest in the cold, while the CI slow corner was hot, and the characteriser read only the locked corners.
     - The CI slow corner is slow_1p08V_m40C, which is in the locked limits. ``make temps`` adds the other three.
     - ``test_config`` reads corners from a configuration and from the file it includes, refuses a corner defined twice, and ``culvert characterize`` writes one Liberty per corner it reads. ``make check`` builds and signs off ``lib/culvert_slow_1p08V_m40C.lib``, which now holds culvert_mux2p_1. The passmux bench runs mux2p_delay_ratio at -40, 27 and 125 C on both CI corners (14.51, 6.42 and 3.09 at slow_1p08V_m40C). ``make temps`` is step 7 and stands in ``signoff/pending``.
   * - R9
     - serious
     - Neither LVS fault could fail LVS: the router's own grid check would stop the patched build, and CMake in a copied build folder compiles the original sources.
     - One predicate (``Grid::conflicts``) serves both the A* vertex filter and the finished-grid check (``Grid::check``).
     - ``test_router`` counts node owners from the router's result without calling the predicate, and walks each net with its own neighbour rule. ``signoff run`` faults catches ``router_shared_point`` in lvs (built in a fresh CMake folder), and ``ebufn_enable_cut`` in lvs and ``ebufn_enable_cut_highz`` in spec:ebufn4_highz. The damage script finds by their net property the six diffusion contacts of TE_L and TE_R and deletes them. In a copy, ``signoff extract`` of the damaged cell found TE_L and TE_R unmatched, and ``signoff sim`` of the highz bench gave 5950 nA at typ_1p20V_27C and 980 nA at slow_1p08V_m40C (125 C, state A = 0 with Z at VDD), against 8.57 and 1.86 nA for the intact cell.
   * - R10
     - serious
     - Characterising every side state of mux4_1 would take about 89 minutes of CI on 2 cores.
     - ``num_threads=1`` in every deck. Every side state runs the whole grid (R15), so the budget of 15 minutes on 2 cores is not kept and stands in ``signoff/pending`` as ``brief:budget:characterisation``.
     - ``test_deck`` finds ``num_threads=1`` in the deck, and ``doc/budget.rst`` gives the measured characterisation time.
   * - R11
     - serious
     - With stand-in cells, pSD reaching the VDD edge met the tap's ntap in the flipped row, NMOS Activ sat too close to the tap's ptap, full-width tap strips broke NW.e and pSD.c1 at row ends, and strip contacts merged into bars.
     - pSD from 2.40 to 4.86 in every cell, tap strips 0.24 um in from the sides, strip contacts at x = 0.16 + 0.48 k. The NMOS band start moved again with the second review.
     - ``signoff run`` drc and abutment pass on every cell with real transistors in ``make check``. The first seven cells passed at commit 44e277a, and culvert_buf_4 and culvert_ebufn_4 pass with them since they were added.

Second review
-------------

The three cases below were found by reading the plan. Each was tried with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - Liberty writes the S arc of culvert_mux2_1 from its slowest side state only, so hold analysis after the mux sees the slower path and passes where the faster path fails. ``make side-states`` (``benches/mux2_1_side_states.sp`` on the extracted cell at ff, 1.32 V, -40 C, 5 fF load, 50 ps ramp) gave 53.5 ps from S rising with A1 = 1 and 87.7 ps from S falling with A0 = 1, both for X rising. The slower state is the one that passes through the select inverter, one stage more, as expected.
     - Side states that differ by more than 5 % are written as arcs of their own with ``when``, and the S arcs are split by sense (``doc/spec.rst``, characterisation rules).
     - ``culvert characterize`` screens the side states and writes culvert_mux2_1's S arcs as two arcs with ``when`` (``!A0&A1``, positive unate, and ``A0&!A1``, negative unate), so hold analysis sees the direct path. ``signoff run`` arcs checks each against ngspice in its own state.
   * - 2
     - serious
     - With the plan's bands a gate ends 0.03 um from the ptap of a tap across the VSS rail (Gat.d 0.07), its channel is 0.18 um from that tap's pSD (pSD.j 0.30), and pSD passes the PMOS channel by 0.22 um (pSD.i 0.30). The stand-in run had no gates.
     - NMOS band from 0.48 (fingers up to 0.98) and PMOS band up to 4.56 (fingers up to 1.82). The stack table of ``doc/spec.rst`` holds both edges.
     - ``test_template`` keeps the plan's bands as a case that must fail with Gat.d, pSD.j and pSD.i. A copy of the generator with the plan's bands, run through ``signoff run signoff/culvert.toml --only drc,abutment``, failed drc with pSD.i in culvert_inv_2, culvert_mux2_1, culvert_tiehi and culvert_tielo, and abutment with pSD.j, Gat.d and Cnt.f where a gate faces the tap. The commit that copy was made from is not recorded. A repeat on commit 44e277a with the plan's bands and the stack check taken out stops before drc, because the Y strap of culvert_inv_2 then comes 0.08 um from the VSS rail and the finished-grid check refuses it. The same happens on every earlier commit of the repository, so the drc and abutment result above cannot be repeated as it was run. With the new bands both checks pass in ``make check``.
   * - 3
     - serious
     - With A0 and A1 swapped in the CDL, the layout follows the CDL and passes LVS, and a Verilog taken from the extracted cell describes the same wrong cell, so the logic check passes. The planted swap in the ``.sym`` file cannot show it, because that file holds no wires.
     - A function file written for each cell is the source of the Liberty and Verilog functions, and the planted fault swaps A0 and A1 in the CDL.
     - ``cells/NAME/NAME.function`` is the source of the Liberty and Verilog functions. The fault ``mux2_pin_swap`` swaps A0 and A1 on the gates in the CDL (with the pin columns following, so the cell still routes) and ``signoff run`` faults shows logic catching it.

Second round
------------

These are the findings of the second round of the plan's review. Each names the part that covers it, or the step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R12
     - serious
     - With only the free-node predicate patched, the finished-grid check still stops the router fault's build, so it never reaches lvs.
     - The planted router bug has a second hunk that stops the grid check's walk of the nets. Its first hunk calls a GatPoly node of another net free. With Metal1 nodes shared as well, a contact pad of one net is left alone on another net's wire, and the generator's M1.d area check stops culvert_ebufn_4, culvert_tiehi and culvert_tielo before lvs, so the bug is kept to poly.
     - ``signoff run`` faults catches ``router_shared_point`` in lvs. A run of the patched build outside signoff (``make cells`` in a fresh CMake folder, then ``signoff run --only lvs`` in that copy) finished all nine cells. culvert_inv_2, culvert_buf_4, culvert_tap and both fills came out equal to the clean build. culvert_ebufn_4 shorts D_N to TE_B, culvert_tiehi shorts net1 to net3 and culvert_tielo shorts net1 to net2, where a contact lands on another net's poly. culvert_mux2_1 is cut but not shorted (A0 where it crosses S's poly, S where it crosses S_N's). All four fail lvs. On the patched source ``test_router`` (two nets on one poly node of culvert_mux2_1, and the pass-limit cases) and ``test_grid`` (the unjoined net and the stray piece) fail.
   * - R13
     - serious
     - A fault build that runs ``make cells`` stops on the copied CMake cache.
     - Fault builds use the copied binary or configure a fresh folder.
     - ``mux2_pin_swap`` runs ``build/cmake/culvert cell culvert_mux2_1`` in signoff's copy and is caught by logic. ``router_shared_point`` configures ``build/fault_cmake`` with ``make cells CMAKE_DIR=build/fault_cmake``, and the two enable cut entries run only the damage script in the copied venv. ``signoff run`` faults passes with all four entries.
   * - R14
     - serious
     - ORFS stops without a buffer in the Liberty.
     - culvert_buf_4 moves into release 1.
     - culvert_buf_4 is built, with Liberty at both CI corners, and passes every check of the other cells. ORFS runs resize and CTS on the tiny block with it as the only buffer, and ``signoff run`` routed passes in ``make check``.
   * - R15
     - serious
     - Keeping the larger value of near states needs every state run in full, and writing the slowest state alone hides the mux's fast select path from hold analysis.
     - Every side state runs the whole grid. States within 5 % or 2 ps of each other at every point form a group, whose tables take the largest member figure at each point. Each group is written with ``when``, split by sense for a select pin.
     - ``test_groups``, ``test_when_groups`` and the S arcs of culvert_mux2_1 in ``lib/`` (case 1 of the second review above). The characterisation time is in ``doc/budget.rst``.
   * - R16
     - moderate
     - ``tapcell -distance 15`` gives a checkerboard, so a per-row tap test fails on any block wider than about 17 um.
     - The tap policy is stated per rail.
     - ``flow/tap_pitch.py`` checks each rail, counting the taps of both rows that share it. ``test_block`` runs it on the routed tiny block (widest gap 14.40 um on every rail) and compares each rail's widest gap with one computed again from the DEF. Its own cases are a gap of 15.36 um, one site past the pitch, first and last in the row (must fail), 14.88 um (must pass), and a checkerboard whose rows hold taps 28.8 um apart while every rail gets one each 14.4 um (must pass).

Release 1 review
----------------

The release 1 review audited the tests landed since the core repairs and put a random draw of one-line mutations through the whole ``make check``. Each row is a place where a mistake could pass a figure that signoff does not judge, or where a reader took garbage. Every mistake named in a row was applied to a copy of the tree, and the test named beside it failed there.

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - repair
     - failing case
     - fix
     - covered by
   * - energy per edge
     - signoff's arcs check compares only the sum of a pin's rise and fall energy. With ``supply_first`` and ``supply_second`` swapped in ``edge_tables``, culvert_inv_2 gave -188 and 198 fJ in place of 10.9 and -1.45 fJ, and every test passed.
     - A second simulation of each edge of culvert_inv_2 from decks of its own, compared with the Liberty.
     - ``test_edge_energy`` takes the leakage of each state from an operating point and the supply charge of each edge from its own transient and window, at the middle point (0.3294 ns, 129.6 fF). It gave 10.923 and -1.454 fJ against 10.900 and -1.452 fJ in the typical Liberty, inside the larger of 2 % and 0.2 fJ, and the edges must lie more than twice that apart (12.35 fJ). The edges swapped, and either edge doubled or halved, fail it.
   * - settle check
     - ``check_levels`` had no test. With its limit at half of VDD every unit test passed.
     - ``check_levels`` is declared beside ``check_enable_levels``.
     - ``test_characterize`` puts each of the start, middle and end levels 11 mV off its rail (passes) and 13 mV off (fails), on both sides of the rail, for both senses of arc at 1.2 V. The limit at half of VDD fails it.
   * - three-state figures
     - Only the rising enable energy was compared (25.1 and 24.8 fJ on the sheet, so a swap passed at 5 %), and nothing read the disable slews.
     - Both enable energies and both disable slews are compared with second simulations, and each pair must differ by more than twice its tolerance.
     - ``test_three_state_figures`` reads the typical Liberty at the middle point. The enable energies came out at 25.129 and 24.793 fJ against 25.133 and 24.784 fJ, held to 0.25 % because the two edges lie only 1.4 % apart. The disable slews came out at 0.0745 and 0.2425 ns against the same to 0.1 %, held to 5 %. The rise and fall tables swapped in a copy of the Liberty fail both comparisons.
   * - drive study
     - The test compared the estimate with its own copy of the slope deck. With the large load of culvert_ebufn_4 in ``benches/drivers.sp`` set to the small one, the test passed and signoff printed a resistance of 0 as a met stretch row.
     - The estimate is compared with the resistances that the bench itself prints in ``make figures``.
     - ``test_drive_estimate`` reads ``ebufn4_r_rise_kohm`` and ``ebufn4_r_fall_kohm`` from the bench's run at each corner. The estimate lies 1 % to 3 % under them (``doc/studies/drivers.rst``). With the large load set to the small one, in a copy run through ``signoff sim``, the bench printed 0 kOhm and the test failed at both corners. signoff still calls such a stretch ratio met, so this test is what catches it.
   * - negative delays
     - culvert_ebufn_4's disable ``cell_fall`` was negative over 35 of 49 entries at slow_1p08V_m40C (down to -0.329 ns), two enable ``cell_rise`` entries were negative at typ_1p20V_27C (down to -0.229 ns), and the datasheet printed -0.0252 ns without a word.
     - The entries are physical: TE_B gates the PMOS enable devices directly, so on a slow ramp they switch before TE_B reaches 50 %. ``doc/spec.rst`` gives the cause, and a datasheet whose table holds a negative delay says what it means.
     - ``test_negative_delays`` runs a second copy of the cell pulled to VSS through 20 kOhm, whose delay ends when Z has moved by 10 % of VDD, so it shares no current threshold with the characteriser. At the slowest slew it gave -0.738 ns where the Liberty has -0.329 ns, and +0.042 ns where the Liberty has +0.026 ns at the fastest. A deck of its own gave -0.229 ns for the typical enable entry. ``test_datasheet`` holds the datasheet's sentence.
   * - number readers
     - The Liberty reader's ``strtod`` took ``capacitance : nan;`` and ``cell_leakage_power : inf;``, and the datasheet printed "nan fF" and "inf nW". ``flow/pin_access.py`` skipped a garbled summary line of a second pin access run (``#stdCellPinNoAp = 1 (of 6)``) and passed on the first run's 0. The configuration reader took ``temp = nan`` and ``vdd = inf``, which TOML allows.
     - One reader of plain decimals (``parse_plain_number``) serves the Liberty reader and the datasheet's figures, and refuses anything but a finite decimal. A summary line that ``flow/pin_access.py`` cannot read fails the report. The configuration reader refuses a corner number or a limit that is not finite.
     - ``test_liberty`` refuses nan, inf, -inf, a hex float, 1e999, 1.5e, "1,5" and an empty value in ``capacitance`` and ``cell_leakage_power``, and nan, inf, a hex float, 1e999 and 1e-999 in a table. ``test_cdl`` holds ``parse_plain_number`` to these words and more, and ``test_datasheet`` refuses a hex float in a values file. ``test_block`` fails ``garbled_summary``, and ``test_config`` fails ``nan_temperature``, ``infinite_supply`` and ``spec_infinite_limit``.
   * - mutation survivors
     - The CDL count limit had no case at the limit (``> 100000`` changed to ``>= 100000`` passed). ``Grid::extent`` with ``!=`` turned ``==`` took the asking net as the holder of another net's node, so that net's contact pad was not counted, and no test or cell noticed.
     - Cases at exactly the count limit and for the extent of a node that another net holds.
     - ``test_cdl`` reads ``ng`` and ``m`` of 100000 and refuses 100001. ``test_grid`` holds the extent of a Metal1 and a poly node that B holds with a contact to B's pad whichever net asks, and an unowned node beside A's contact to A's pad only for A. Each mutation fails its test.
   * - budget
     - ``doc/budget.rst`` gave ``make library`` as 41 to 47 s for seven cells, before characterisation.
     - Measured again on a clean clone.
     - ``doc/budget.rst``

Release 1 review, views
-----------------------

The release 1 review also ran the landed views as a user would, with OpenSTA, Yosys, Icarus and OpenROAD on a block the project never saw. Findings R18, R23 and R24 come from the third review of the plan. The other rows are repairs from the same review. The figures are from ``make library``, ``make block`` and the glue tests on this tree.

.. list-table::
   :header-rows: 1
   :widths: 10 28 30 32

   * - id or repair
     - failing case
     - fix
     - covered by
   * - R18
     - max_capacitance, ``sdf_cond`` and the X-safe mux model had no check, because signoff does not judge max_capacitance or SDF and its logic check drives only 0 and 1. culvert_ebufn_4's max_capacitance was the last load point, 1.2 pF, where its slew is 3.0 ns (typical) and 4.5 ns (slow) against a max_transition of 2.51 ns, so OpenSTA flagged a slew violation at 1.11 pF.
     - Each output's max_capacitance is the largest load at which every data and enable arc keeps its slew within max_transition at the largest input slew, per corner (``max_capacitance_of``). culvert_ebufn_4 now has 0.969 pF (typical) and 0.664 pF (slow). Every ``when`` has its ``sdf_cond``, and the mux model is the sum of all prime implicants of its function.
     - ``test_max_load`` loads culvert_ebufn_4 with the slow limit at the slowest input slew. The worst slew (enable, rising) came out at 2.502 ns against 2.5074 ns, held to 5 %. At 1.2 pF it gave 4.48 ns, and at the typical limit of 0.969 pF 3.62 ns, and both fail the same check. OpenSTA finds no slew violation at the limit of either corner and one at 10 % past it. A writer that read the smallest input slew, applied to a copy and run through characterisation, gave 0.669 and 0.998 pF, and OpenSTA then failed at the limit of both corners. ``test_arc_limits`` holds the limit at the crossing, the least over arcs in either order, and refuses a slew already past the limit at the smallest load. ``test_liberty`` holds every ``sdf_cond`` to its ``when`` term by term and fails ``A0 == 1'b1`` beside ``!A0*A1``, and the committed Liberty and the kit's mux2_1 pass the same check. A writer with the levels turned, in a copy, failed ``test_arc_limits`` and ``test_liberty_text``. ``test_verilog_models`` drives every model with 0, 1 and x under Icarus, and the old mux expression gives X = x for A0 = A1 = 1 and S = x and fails it.
   * - R23
     - An unconditional select arc taken from the slowest group inherits its sense. For culvert_mux2_1 that is negative_unate, so a tool that drops conditions never times S rising to X rising.
     - Beside the conditional groups of a pin stands one arc without a condition (``unconditional_arc``). Each of its tables is the largest over the groups at every point, and it is non_unate where the groups differ in sense.
     - ``test_liberty_text`` writes culvert_mux2_1's two S groups and reads back a non_unate arc whose rise tables come from one group and fall tables from the other. ``test_arc_limits`` gives the same arc from the groups in either order. The arc with its sense kept, or with the first group's tables, in a copy, failed both. ``signoff run`` arcs passes on all 126 items, and ``test_sdf_conditions`` finds two COND entries and one plain IOPATH for S to X in the SDF that OpenSTA writes at both corners.
   * - R24
     - The LEF had no antenna figures and the platform skipped antenna repair, so ``check_antennas`` on a routed block reported 0 violations of nothing.
     - Every signal pin carries ANTENNAGATEAREA (the net's GatPoly over Activ) and ANTENNADIFFAREA (the net's Activ outside GatPoly) on Metal1, as the kit writes them. The platform also sets ``SKIP_ANTENNA_REPAIR_POST_DRT``, because we have no diode cell.
     - ``test_lef`` holds culvert_mux2_1 to a hand sum, device by device from the schematic for the gates (S 0.4342 um2) and from the drawn X columns for the diffusion (1.386 um2). Doubling either figure or swapping them, in a copy, failed it. ``test_antennas`` runs ``check_antennas`` on the routed tiny block, which finds 0 violating nets, and checks that the figures in the block's database equal ``lef/``. With the gate areas divided by 10000 the same check finds 22 violating nets, and with the figures removed the figure check fails. A violation in a block is a listed miss until a diode cell exists.
   * - site LEF
     - ``read_lef lef/*.lef`` in glob order read five cells before ``culvert_site.lef`` and warned ODB-0186 for each.
     - Every cell LEF defines culvert_site ahead of its macro. The area reader of the characteriser now takes the SIZE inside the MACRO, and so does ``test_block``.
     - ``test_lef_order`` reads ``lef/`` with OpenROAD in glob order, reversed and with the site file last, and finds no warning. A cell without its own SITE block, read first, gives ODB-0186 and fails the same check. ``test_characterize`` refuses a LEF whose only SIZE is the site's.
   * - Verilog table point
     - The models did not say which table point their delays come from.
     - The first line of each model names the corner, the input slew (0.3294 ns) and the cell's middle load.
     - ``test_verilog_models`` checks the first line against the Liberty and each specify delay against the middle entry of its own arc, and fails a line naming another corner and a delay taken from another entry.
   * - datasheets
     - culvert_ebufn_4's sheet was 251 lines with five tables.
     - One page a cell: the function, pins and limits, one table of delay, slew, energy and leakage at the middle point per corner with the kit's beside it, the specification rows in words such as "typical, 125 °C", and the picture. The tap sheet gives the tap pitch, read from ``flow/platform/tapcell.tcl`` and ``flow/tap_pitch.py``.
     - ``culvert datasheet`` refuses a sheet of more than 72 lines, 4 tables or 10 columns, and ``test_datasheet`` holds each bound at the limit and one past it. The sheets are 32 to 70 lines. ``test_three_state_figures`` reads its figures from the new page.
   * - README
     - It did not say that Yosys cannot map RTL onto the library, or that the GDS is never committed.
     - The README says both. With ``abc -liberty``, ABC finds no two-input gate among culvert_inv_2, culvert_buf_4 and culvert_mux2_1 and stops on an assertion in ``Nf_ManCutMatch`` (seen with Yosys 0.69).
     - the README

Drivers redrawn
---------------

Findings R19 to R22 come from the layout study of the third review. The generator learned contact tracks, route hints, bridges and width pricing, and culvert_ebufn_4 was redrawn as two output units. The figures are from ``make library``, ``signoff run signoff/culvert.toml`` and ``signoff sim signoff/culvert.toml drivers`` on this tree.

.. list-table::
   :header-rows: 1
   :widths: 10 28 30 32

   * - id or repair
     - failing case
     - fix
     - covered by
   * - R19
     - culvert_ebufn_4 cannot be 12 sites. With its inverters, breaks and pins the rule pitch gives at least 5.92 um.
     - culvert_ebufn_4 is 13 sites (6.24 um), with four data and four enable fingers a band. The Z pin sits on the middle Z column, because on the link column its step onto a Metal2 track costs 0.095 um and a fourteenth site.
     - ``signoff sim`` of the drivers bench gives a resistance times area of 0.730 (rise) and 0.859 (fall) of sg13g2_ebufn_4's at typ_1p20V_27C and 0.723 and 0.848 at slow_1p08V_m40C. The aim of 0.85 is missed on the falling edge at the typical corner by 0.009, and the miss stands in ``brief:aim:ebufn4_drive_per_area`` (``doc/studies/drivers.rst``). drc, lvs and abutment pass.
   * - R20
     - A contact on track 2 beside a 0.50 um NMOS finger leaves 0.06 um of Activ past it, under Cnt.c.
     - The parser refuses a ``contacts`` line that a finger beside its column cannot hold, with the least finger in the message.
     - ``test_hints`` fails ``narrow.sym`` (0.50 um, track 2) at its line and builds 0.51 um, and fails 0.92 um on track 3 and builds 0.93 um. ``test_template`` holds the two new stack lines (0.21 um) and breaks both with a Metal1 end cap 0.035 um longer, but not with 0.03 um.
   * - R21
     - A hint read as every segment on the track fails every hinted cell, and read as some segment tests nothing. The width price charged poly runs past uncontacted columns.
     - A hint is met when the net's run on its layer between its first and last terminal there lies on the track. Every horizontal step of a hinted net off its track, on either layer, is priced. Only vertical Metal1 steps in diffusion columns without a contact are priced for width.
     - ``test_hints`` routes one unit with its three hints kept, fails ``hint_blocked.sym`` with the net and the hint at its line, and holds the prices of both kinds. culvert_ebufn_4 keeps its hints with the TE drain column linking the bands. ``test_hints`` also holds its gates at 0.31 um across a stack node and 0.51 um around a rail column with its bridges, and 5 nm less breaks Gat.b and Cnt.f.
   * - R22
     - The redraw breaks the enable cut, which looked for TE_L and TE_R.
     - ``ebufn_enable_cut.py`` cuts the diffusion contacts of TE, the output of the one enable inverter, so every NMOS enable gate floats.
     - ``signoff run`` faults catches all four entries. The enable cut fails lvs (TE unmatched) and ``spec:ebufn4_highz`` with 11 898 nA at typ_1p20V_27C and 1 961 nA at slow_1p08V_m40C (125 C), against 17.15 and 3.72 nA intact. The router fault now shorts culvert_mux2_1, culvert_tiehi and culvert_tielo, and culvert_ebufn_4 routes without a shared point.
   * - culvert_mux2_1
     - The cell was 10 sites (4.8 um) for six gates.
     - 8 sites (3.84 um) with the release 1 devices. X_N reaches the output gate along tracks 3 and 7, S and S_N cross in column 5, and a route hint on A0 keeps its gate poly out of the stack column 4.
     - drc, lvs and abutment pass. ``benches/mux2_1_redraw.sp`` put every A0 to X and S to X delay of the new extracted netlist 0.3 % to 3.2 % under the old one at 10 and 100 fF at both corners (``doc/studies/drivers.rst``). The pin-swap patch was written again for the new placement, and the faults check catches it in logic.
   * - notches
     - A bridge's pad beside the poly of its own gates, and a pin pad beside a contact pad of its own net, left notches under Gat.b and M1.b, so the compactor opened the rail columns to 0.79 um and the A pin column of culvert_ebufn_4 to 0.42 um.
     - A bridge is one poly bar as tall as its pad, and a wire between two neighbouring nodes is as tall as both nodes' shapes. Where several wires join two shapes, the widest decides, not the first listed.
     - ``test_compact`` (``widest_join_decides``, in both orders, and a fill 5 nm short that leaves the notch) and ``test_hints``, which holds culvert_ebufn_4's A pin pad 0.255 um from its gate. drc passes on every cell.
   * - max load
     - With twice the fingers, culvert_ebufn_4's slew stays under max_transition up to the end of its load index (2.25 ns at 1.2 pF, slow corner), so its limit is 1.2 pF at both corners and the second simulation of R18 no longer meets a crossing.
     - ``test_max_load`` checks a limit at the end of the index by a slew under max_transition, and a limit inside it by a slew within 5 % of it. Twice the limit must fail, and OpenSTA must flag the load 10 % past the limit.
     - ``test_max_load``. The crossing itself is held by ``test_arc_limits``.
   * - drive estimate
     - The first-order estimate of culvert_ebufn_4's output resistance lies 6.1 % (rise) and 8.5 % (fall) under the bench at typ_1p20V_27C and 6.1 % (fall) at slow_1p08V_m40C, past its 6 % tolerance.
     - Not repaired. The case stays in ``test_drive_estimate`` as a listed miss.
     - ``test_drive_estimate`` (expected to fail, strict)

Step 5 cells
------------

culvert_einvn_8, culvert_mux2_4 and culvert_mux4_1 are built and in the tiny block. The figures are from ``make library`` and ``signoff run signoff/culvert.toml`` on this tree.

.. list-table::
   :header-rows: 1
   :widths: 10 28 30 32

   * - id or repair
     - failing case
     - fix
     - covered by
   * - R17
     - sg13g2_mux4_1 is never measured after extraction, and at our slow corner nothing compares our muxes with the kit's.
     - ``benches/muxes.sp`` (bench ``muxes``) puts culvert_mux2_1, culvert_mux2_4 and culvert_mux4_1 beside sg13g2_mux2_1, sg13g2_mux2_2 and sg13g2_mux4_1 at both CI corners, with stretch rows for culvert_mux2_4's resistance times area and culvert_mux4_1's slowest data delay and area. ``benches/mux_leakage.sp`` (bench ``mux_leakage``) gives the state leakage of all six at 125 C.
     - ``signoff run`` spec prints the rows, and ``doc/studies/muxes.rst`` has the tables. culvert_mux4_1's slowest data delay is 0.904 (typ_1p20V_27C) and 0.895 (slow_1p08V_m40C) of the kit's, aim met. Its area is 1.52 of the kit's against the aim of 1.2, listed as ``brief:aim:mux41_area``.
   * - culvert_einvn_8
     - None. The cell is new: four output units, 18 sites.
     - ``einvn8_highz``, a spec row of our own, holds the off current to 50 nA at 125 C.
     - ``signoff run`` spec: 34.30 nA at typ_1p20V_27C and 7.44 nA at slow_1p08V_m40C. ``test_highz_current`` takes the same currents from the other ports' sources of both drivers and agrees state by state. The drive bench gives 0.704 and 0.817 of sg13g2_einvn_8's resistance times area at typ and 0.678 and 0.797 at slow, so the aim of 0.85 is met.
   * - enable preconditioning
     - signoff's arcs check finds culvert_einvn_8's rising enable slew at slow_1p08V_m40C, 640.8 ps and 1 fF, 5.8 % over the table (75.83 against 71.43 ps). Our enable deck starts the PMOS stack nodes from the ``.ic`` of Z alone (0.20 V), where signoff first drives, disables and pulls the cell (0.49 V), and with eight stacks the stored charge shows at 1 fF.
     - The enable deck now drives the output to its level, turns the driver off at 0.1 ns, parks the output at the other rail through a switch from 0.2 to 1.7 ns and turns the driver on at 2 ns. The second simulations of the enable energy and of the negative enable delay park the output the same way.
     - ``signoff run`` arcs passes on every item. The entry came out at 78.99 ps against signoff's 75.83 ps (4.2 %, allowed 5 %). ``test_deck`` holds the parking phase and the measures that start at 1.8 ns, and ``test_three_state_figures`` and ``test_negative_delays`` pass with the parked decks.
   * - culvert_mux4_1
     - Two stack-mux stages in 29 columns did not route on poly and Metal1: S1 was still unrouted after 50 rip-up passes, and also at 31, 35 and 41 columns. The placement of the landed cell, a stack pair on S0, transmission gates on S1 and an output inverter in 31 columns, did not route on poly and Metal1 either (LOW unrouted), nor in about ten further runs with route hints and contact tracks, which left S0, S0_N, S1, S1_N or XB unrouted.
     - The router gained Metal2 and Via1. A ``metal2`` line names the tracks on which Metal2 may run, horizontally only. A Via1 node carries the Metal1 pad of a pin, so two vias on neighbouring tracks are refused. The compactor keeps M2.b and V1.b, and the LEF writes the Metal2 of other nets as OBS. culvert_mux4_1 uses tracks 9 and 10 and is 24 sites.
     - ``test_metal2`` (the line, the grid's tracks and prices, neighbouring vias refused and wires allowed, M2.b and V1.b just under the limit, a rule file without Mn_b, every Via1 of culvert_mux4_1 enclosed, its Metal2 on its tracks and in OBS). ``signoff run`` drc, lvs, abutment and the routed block on the cell.

   * - one-page datasheet
     - culvert_mux4_1's datasheet came out at 81 lines from the title down, over the page of 72, with seven pins, twelve arc rows and three study rows.
     - The limits (max load, max slew) close the pin table instead of a table of their own, and the arcs that every column takes without when share one note. The study rows' descriptions fit one line each.
     - ``culvert datasheet`` refuses a sheet over the page, so ``make library`` fails on one. ``test_datasheet`` holds the three tables of the synthetic page. culvert_mux4_1's sheet is 72 lines from the title down.
   * - when groups
     - culvert_mux4_1's S0 to X group at slow_1p08V_m40C was 6.5 % faster than its slowest member at the smallest slew and load.
     - Groups are formed and written from every member's whole grid.
     - ``test_when_groups``

Pass-mux study
--------------

culvert_mux2p_1 and the passmux bench are built, and the cell is in the tiny block as ``off_b_mux``. The figures are from ``make library`` and ``signoff run signoff/culvert.toml`` on this tree (``doc/studies/passmux.rst``).

.. list-table::
   :header-rows: 1
   :widths: 10 28 30 32

   * - id or repair
     - failing case
     - fix
     - covered by
   * - R25
     - A pending row for the stretch row ``mux2p_delay_ratio`` fails the run, because nothing fails under it.
     - Only the three binding rows stood as ``culvert:spec:`` rows, and they left ``signoff/pending`` with this step because they are met. The missed stretch aim stands as ``brief:aim:mux2p_delay`` with its value at each corner.
     - ``signoff run`` ends with no ``culvert:spec:mux2p`` row and the stretch row printed as a note.
   * - R26
     - The margin read N 10 ns after the edge, which measures the slow tail below threshold.
     - The locked margin is taken on the DC level with NB held, and the 10 ns level is reported beside it.
     - ``signoff run`` spec: internal_high_v 0.621 V at 10 ns and internal_high_dc_v 0.852 V at slow_1p08V_m40C and -40 C, margin 0.355 V. ``test_passmux`` holds the 10 ns level under the DC one and the DC level against the pass device alone.
   * - R29
     - The plan's candidate misses the state power row, mostly from the off PMOS of its output inverter.
     - The output inverter is part of the sizing. The built cell keeps the kit's 0.74 / 1.12 um output inverter and narrows the restoring PMOS to 0.30 um, and the bench prints the A1 driver's power as the branch leakage.
     - The sizing table of the study (seven sizings at schematic level and two drawn cells after extraction). ``signoff run`` spec: mux2p_state_power_ratio 1.285 at typ_1p20V_27C and 1.268 at slow_1p08V_m40C, 125 C (at most 1.5). ``test_passmux`` repeats the state and branch power from a fresh operating point.
   * - settle time
     - culvert_mux2p_1's rising arcs at slow_1p08V_m40C take over 2 ns at 10 fF, longer than the arc deck's settle time of 1 ns plus 15 kOhm times the load, so the output stood short of the rail at the middle of the window and the characteriser stopped. A first retry loop wrote its comparisons with < and >, which ngspice's control language reads as redirection, and ran without end.
     - A point whose output has not settled runs again with four times the settle time, at most three times. The comparisons are written ``lt`` and ``ge``, and the count is also in the loop's own condition.
     - ``test_deck``: the deck text, no ``let`` with < or >, a follower of 5 ns that settles after a retry and one of 1 us that stops after three retries for each point. ``make library`` characterises culvert_mux2p_1 at both CI corners and ``signoff run`` arcs passes on it.

Release 1 status
----------------

Each requirement of release 1 in the specification, with its state and the run that shows it. The runs are ``.ci/run`` on a clean clone of commit 083f224, which ends in ``make check`` and ``signoff run signoff/culvert.toml``. Fill cells and culvert_buf_4 were brought forward from release 2, because the routed block needs them (R14).

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - requirement
     - state
     - shown by
   * - culvert_inv_2
     - met
     - ``signoff run`` drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt
   * - culvert_tiehi and culvert_tielo
     - met
     - the same checks, with the ties judged by their outputs
   * - culvert_tap, also the endcap
     - met
     - drc, abutment, lvs, lef, original and the tap_leakage bench, and the routed block, where it is every tap and endcap
   * - culvert_mux2_1
     - met
     - the checks of culvert_inv_2, with its S arcs split by side state (second review, case 1)
   * - culvert_ebufn_4
     - met
     - the checks of culvert_inv_2, with enable and disable arcs
   * - culvert_ebufn_4 drive per area, aim 0.5 of sg13g2_ebufn_4's resistance times area
     - not met
     - 1.42 (rise) and 1.61 (fall) in the stretch rows of spec and in ``doc/studies/drivers.rst``. Pending row ``brief:aim:ebufn4_drive_per_area``.
   * - views: GDS, LEF, Liberty at typ_1p20V_27C and slow_1p08V_m40C, Verilog and datasheets
     - met
     - lef and rebuilt, which compare ``lef/``, ``lib/``, ``verilog/`` and ``doc/datasheets/`` with the views that ``make library`` has just rebuilt. GDS is rebuilt in ``build/gds/`` and not committed.
   * - DRC and LVS of every cell
     - met
     - drc (the kit's KLayout deck), abutment and lvs (Magic and Netgen) on all nine cells
   * - extracted simulation at the typical and slow corners
     - met
     - the characteriser simulates the netlists of ``signoff extract`` at both corners, and arcs simulates every Liberty arc again on them. The disable arcs and the three-state pin capacitance, which arcs does not simulate, are compared with a second simulation in ``test_three_state_figures``.
   * - the routed block
     - met
     - routed (uses every row cell as drawn, the kit's DRC and LVS on ``build/block/tiny/6_final.gds``), ``test_block`` (tap rule per rail and row ends, pin access)
   * - LVS fault router_shared_point
     - met
     - faults, caught by lvs
   * - LVS fault ebufn_enable_cut
     - met
     - faults, caught by lvs, and ebufn_enable_cut_highz caught by spec
   * - high-Z check, at most 50 nA through Z of an off culvert_ebufn_4 at 125 C
     - met
     - spec row ebufn4_highz, 8.57 nA at typ_1p20V_27C and 1.86 nA at slow_1p08V_m40C

At release 1 ``signoff run`` ended in SIGNOFF PASS, because no check failed and the rows of ``signoff/pending`` were project keys for the later releases and the missed aim, which signoff does not judge. The lock then gained the rows of the pass-mux study, whose bench comes with step 6, so the run now ends in SIGNOFF OPEN with those three rows failing and listed as ``culvert:spec:`` rows. No release is cut while any row stands.
