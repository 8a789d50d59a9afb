Multiplexers beside the kit's
=============================

Design
------

culvert_mux2_1 and culvert_mux2_4 select A0 while S is low and A1 while S is high. Both are inverting stack muxes with an output inverter: a select inverter makes S_N, two gated stacks pull X_N, and the output inverter drives X. culvert_mux2_4 doubles each stack and has four output fingers (``doc/spec.rst``, Cells).

culvert_mux4_1 selects one of A0 to A3 by S1 and S0, as sg13g2_mux4_1 does. Two gated stacks on S0 pull LOW (from A0 and A1) and HIGH (from A2 and A3), a pair of transmission gates on S1 passes one of them to XB, and the output inverter drives X. The data path is thus a stack, a transmission gate and an inverter, the same three stages as the kit's cell.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - counterpart
   * - culvert_mux2_1
     - 3.84 x 5.04
     - 19.3536
     - sg13g2_mux2_1, 4.8 x 3.78, 18.144
   * - culvert_mux2_4
     - 8.16 x 5.04
     - 41.1264
     - sg13g2_mux2_2, 5.28 x 3.78, 19.9584
   * - culvert_mux4_1
     - 11.52 x 5.04
     - 58.0608
     - sg13g2_mux4_1, 10.08 x 3.78, 38.1024

culvert_mux4_1 is 24 sites. On poly and Metal1 alone the router left a select net or LOW unrouted at every placement we tried, from 29 to 41 columns. Its ``.sym`` therefore lets Metal2 run on tracks 9 and 10, and the LEF carries that Metal2 as OBS. In our search for a placement, Metal2 on tracks 2, 9 and 10 also gave 24 sites, and Metal2 on every signal track gave 25 to 28 sites with an earlier order of the stages. The two top tracks therefore cost no width, and they leave each pin column free on Metal2 below track 8. The width goes to the Metal1 jogs and via pads in the diffusion columns between the split select gates.

Testbench
---------

``benches/muxes.sp`` is the bench ``muxes`` of the signoff configuration. signoff runs it on the extracted netlists of our cells and of the kit's, at both CI corners. The kit has no Liberty at slow_1p08V_m40C, so this deck is the only comparison there (finding R17).

- One ideal ramp of 100 ps from rail to rail drives the switching input of every copy.
- A data input is measured with S selecting it and the other data input low. S is measured with A0 low and A1 high, so X follows S.
- In the four-input muxes a data input is measured with S0 and S1 selecting it and the other data inputs low. S0 switches with S1 low, A1 high and the rest low, and S1 with S0 low, A2 high and the rest low.
- The delay is taken from 50 % of the input to 50 % of X at 10 fF, for each edge.
- The output resistance is the slope of the A0 delay from 10 fF to 100 fF, and the resistance times area uses the areas above, set as ``.param`` lines in the deck.

culvert_mux2_4 aims at no more than sg13g2_mux2_2's resistance times area on both edges. culvert_mux4_1 aims at no more than sg13g2_mux4_1's slowest data to X delay (the largest of A0 to A3 on both edges), at no more than 1.2 times its area. The rows ``mux24_ra_ratio_rise``, ``mux24_ra_ratio_fall``, ``mux41_data_delay_ratio`` and ``mux41_area_ratio`` of the configuration are stretch rows, which every ``signoff run`` prints.

``benches/mux_leakage.sp`` (bench ``mux_leakage``) holds one copy of each mux for every input state, 8 for a two-input mux and 64 for a four-input one, each with a supply source of its own, and solves them all in one operating point. It reports the largest and the mean supply current of each cell. A deck cannot set its own temperature, so the rows ``mux21_leak_mean_ratio``, ``mux24_leak_mean_ratio`` and ``mux41_leak_mean_ratio`` carry ``at = {temp = 125}``. There is no aim for leakage, and each bound is twice the area ratio. ``benches/mux_leakage.py`` writes the deck.

Results
-------

The tables come from ``signoff sim signoff/culvert.toml muxes`` and ``signoff sim signoff/culvert.toml mux_leakage`` at both corners, run by ``make library`` on the tree that adds culvert_mux4_1. The two-input rows did not change from the tree that added culvert_mux2_4 beyond the last digit. Delays are in ps at 10 fF, as rise / fall.

typ_1p20V_27C
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - A0
     - A1
     - S
     - R rise / fall (kOhm)
     - R x A rise / fall (kOhm um2)
   * - culvert_mux2_1
     - 115.4 / 124.1
     - 112.8 / 126.3
     - 96.5 / 105.1
     - 1.757 / 1.697
     - 34.0 / 32.8
   * - sg13g2_mux2_1
     - 120.7 / 142.7
     - 122.5 / 146.5
     - 119.2 / 142.4
     - 2.784 / 2.307
     - 50.5 / 41.9
   * - culvert_mux2_4
     - 99.6 / 106.9
     - 98.8 / 107.1
     - 100.2 / 110.7
     - 0.528 / 0.596
     - 21.7 / 24.5
   * - sg13g2_mux2_2
     - 117.0 / 144.8
     - 119.2 / 148.9
     - 115.5 / 146.3
     - 1.446 / 1.336
     - 28.9 / 26.7

slow_1p08V_m40C
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - A0
     - A1
     - S
     - R rise / fall (kOhm)
     - R x A rise / fall (kOhm um2)
   * - culvert_mux2_1
     - 178.3 / 191.6
     - 172.6 / 196.1
     - 144.9 / 162.1
     - 2.599 / 2.610
     - 50.3 / 50.5
   * - sg13g2_mux2_1
     - 182.6 / 223.3
     - 185.3 / 230.1
     - 181.4 / 222.3
     - 4.163 / 3.566
     - 75.5 / 64.7
   * - culvert_mux2_4
     - 152.8 / 166.8
     - 150.9 / 167.3
     - 155.3 / 172.9
     - 0.755 / 0.876
     - 31.0 / 36.0
   * - sg13g2_mux2_2
     - 180.0 / 230.4
     - 183.2 / 237.7
     - 178.8 / 232.0
     - 2.143 / 2.018
     - 42.8 / 40.3

Four-input muxes
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell and corner
     - A0
     - A1
     - A2
     - A3
     - S0
     - S1
     - R rise / fall (kOhm)
   * - culvert_mux4_1, typ
     - 184.4 / 205.4
     - 183.4 / 210.3
     - 178.9 / 202.5
     - 178.8 / 207.6
     - 164.4 / 183.9
     - 111.9 / 127.2
     - 1.850 / 1.874
   * - sg13g2_mux4_1, typ
     - 193.5 / 221.2
     - 190.9 / 223.9
     - 197.8 / 230.0
     - 195.2 / 232.5
     - 171.3 / 195.6
     - 119.7 / 135.3
     - 2.851 / 2.440
   * - culvert_mux4_1, slow
     - 300.4 / 335.2
     - 296.8 / 342.8
     - 290.7 / 330.1
     - 288.9 / 338.0
     - 265.6 / 302.5
     - 176.1 / 206.9
     - 2.703 / 2.824
   * - sg13g2_mux4_1, slow
     - 312.4 / 361.2
     - 307.0 / 366.4
     - 321.0 / 378.0
     - 315.6 / 382.9
     - 274.6 / 323.2
     - 186.4 / 221.3
     - 4.236 / 3.723

The slowest data arc of culvert_mux4_1 is A1 falling, 210.3 ps (typ) and 342.8 ps (slow). That of sg13g2_mux4_1 is A3 falling, 232.5 ps and 382.9 ps.

State leakage at 125 C
~~~~~~~~~~~~~~~~~~~~~~

Supply current from VDD in nA, the largest and the mean over every input state.

.. list-table::
   :header-rows: 1

   * - cell
     - typ largest
     - typ mean
     - slow largest
     - slow mean
   * - culvert_mux2_1
     - 10.20
     - 8.04
     - 1.67
     - 1.26
   * - sg13g2_mux2_1
     - 8.45
     - 6.58
     - 1.36
     - 0.96
   * - culvert_mux2_4
     - 27.54
     - 24.50
     - 4.50
     - 3.73
   * - sg13g2_mux2_2
     - 10.19
     - 8.60
     - 1.48
     - 1.24
   * - culvert_mux4_1
     - 22.82
     - 16.20
     - 3.84
     - 2.69
   * - sg13g2_mux4_1
     - 18.57
     - 13.21
     - 3.12
     - 2.14

Against the kit
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - aim
   * - mux24_ra_ratio_rise
     - 0.752
     - 0.726
     - at most 1, met
   * - mux24_ra_ratio_fall
     - 0.919
     - 0.894
     - at most 1, met
   * - mux41_data_delay_ratio
     - 0.904
     - 0.895
     - at most 1, met
   * - mux41_area_ratio
     - 1.524
     - 1.524
     - at most 1.2, missed
   * - mux21_leak_mean_ratio
     - 1.223
     - 1.309
     - none (bound 2)
   * - mux24_leak_mean_ratio
     - 2.850
     - 3.002
     - none (bound 4)
   * - mux41_leak_mean_ratio
     - 1.226
     - 1.258
     - none (bound 3)

- culvert_mux2_4 meets its aim on both edges at both corners, at 2.06 times the area of sg13g2_mux2_2.
- culvert_mux2_1 is faster than sg13g2_mux2_1 from every input at both corners, and has 0.67 and 0.78 of its resistance times area at the typical corner, at 1.07 times its area.
- culvert_mux4_1 is faster than sg13g2_mux4_1 from every input at both corners, and its slowest data arc is 0.90 of the kit's. Its resistance times area is 0.99 / 1.17 of the kit's at typ. It misses the area aim: 24 sites are 1.52 times the kit's area, where the aim allows 18 sites. The miss stands in ``signoff/pending`` as ``brief:aim:mux41_area``.
- Leakage follows the transistor width. culvert_mux2_1 and culvert_mux4_1 leak 1.2 to 1.3 times their kit counterparts, and culvert_mux2_4, with four output fingers against the two of sg13g2_mux2_2, about 3 times.
