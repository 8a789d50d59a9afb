Drive of the release 1 drivers
==============================

Design
------

culvert_ebufn_4 is a three-state buffer. Z follows A while TE_B is low and floats while TE_B is high. A data inverter drives the gates of two output stacks, one on each side of the Z column, and each stack has its enable device at the rail end. Each stack also has its own enable inverter, because once TE_B has crossed the Z column under the split data gates, no Metal1 or poly path is left there for TE.

culvert_buf_4 is a non-inverting buffer (X = A) made of a one-finger inverter that drives a three-finger output inverter.

We compare both with their counterparts in sg13g2_stdcell. Our areas come from our LEF and the kit's from the SIZE lines of the kit's LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices (W in um, NMOS / PMOS)
     - size (um)
     - area (um2)
   * - culvert_ebufn_4
     - A, TE_B, Z
     - data inverter 0.98 / 1.82, two enable inverters 0.50 / 0.80, two output stacks of 0.98 / 1.82 per device
     - 6.24 x 5.04
     - 31.4496
   * - sg13g2_ebufn_4
     - A, TE_B, Z
     - data and enable inverters 0.74 / 1.12, one output stack of 4 x 0.74 / 4 x 1.12 per device
     - 7.2 x 3.78
     - 27.216
   * - sg13g2_ebufn_2
     - A, TE_B, Z
     - data and enable inverters 0.64 / 1.00, one output stack of 2 x 0.74 / 2 x 1.12 per device
     - 4.8 x 3.78
     - 18.144
   * - culvert_buf_4
     - A, X
     - input inverter 0.98 / 1.82, output inverter 3 x 0.98 / 3 x 1.82
     - 2.88 x 5.04
     - 14.5152
   * - sg13g2_buf_4
     - A, X
     - input inverter 0.74 / 2 x 0.84, output inverter 4 x 0.74 / 4 x 1.12
     - 3.84 x 3.78
     - 14.5152

Seen from Z, each edge of culvert_ebufn_4 goes through 1.96 um of data devices in series with 1.96 um of enable devices (NMOS), or 3.64 um in series with 3.64 um (PMOS). sg13g2_ebufn_4 has 2.96 um and 4.48 um in the same places.

Width of culvert_ebufn_4
~~~~~~~~~~~~~~~~~~~~~~~~

The columns below are those of the placement file, with x taken from the built GDS. An uncontacted column is given at the midpoint between its gates. The compactor lets pin column 5 overlap column 6, because its pads lie in the channel and column 6 has shapes only in the bands.

.. list-table::
   :header-rows: 1

   * - column
     - x (um)
     - contents
   * - 0
     - 0.255
     - D_N, the data inverter's output, contacted in both bands
   * - 1
     - 0.675
     - data inverter gate (MN0, MP0) and pin A
   * - 2
     - 1.07
     - VSS and VDD contacts shared by the data inverter and the left enable inverter
   * - 3
     - 1.465
     - left enable inverter gate (MN1, MP1) on TE_B
   * - 4
     - 1.86
     - TE_L, the left enable inverter's output. The left diffusion ends at 2.01.
   * - 5
     - 2.585
     - pin TE_B with poly contacts on channel tracks 4 and 6, over a diffusion break from 2.01 to 2.525
   * - 6
     - 2.675
     - VSS and VDD contacts of the left stack
   * - 7
     - 3.02
     - left enable devices, split gate (MN2 on TE_L, MP2 on TE_B)
   * - 8
     - 3.37
     - inner node of the left stack, not contacted
   * - 9
     - 3.725
     - left data devices (MN3, MP3) on D_N
   * - 10
     - 4.065
     - Z, contacted in both bands, and pin Z
   * - 11
     - 4.405
     - right data devices (MN4, MP4) on D_N
   * - 12
     - 4.68
     - inner node of the right stack, not contacted
   * - 13
     - 4.955
     - right enable devices, split gate (MN5 on TE_R, MP5 on TE_B)
   * - 14
     - 5.25
     - VSS and VDD contacts shared by the right stack and the right enable inverter
   * - 15
     - 5.505
     - right enable inverter gate (MN6, MP6) on TE_B
   * - 16
     - 5.76
     - TE_R, the right enable inverter's output. The diffusion ends at 5.91.

In round figures the 6.24 um go as follows:

- 2.01 um to the left margin, the data inverter and the left enable inverter
- 0.52 um to the diffusion break under the TE_B pin column
- 2.7 um to the two output stacks, from the left stack's rail contacts to the right stack's (2.525 to 5.25)
- 0.66 um to the right enable inverter
- 0.33 um of right margin, of which 0.225 um rounds the cell up to 13 sites

Only four output gate columns (7, 9, 11 and 13) fit, so each band carries two data fingers and two enable fingers. sg13g2_ebufn_4 carries four of each.

Testbench
---------

The testbench ``benches/drivers.sp`` is the bench ``drivers`` of the signoff configuration. signoff runs it on the extracted netlists of our cells and of the kit's cells, which it extracts from the kit's GDS in the same way.

- Every cell is placed twice, once with 10 fF and once with 100 fF on its output, and the three-state cells have TE_B tied to VSS.
- One ideal ramp of 100 ps from rail to rail drives every A pin, so all cells see the same input edge.
- The delay is taken from 50 % of A to 50 % of the output. The edge is that of the output, which for these non-inverting cells is also that of A.
- The output resistance is the slope of the delay against load, R = (t(100 fF) - t(10 fF)) / 90 fF, printed in kOhm (1 ps/fF).
- The resistance times area uses the areas above, which are set as ``.param`` lines at the top of the deck.

The figures are named ``CELL_delay_EDGE_ps``, ``CELL_r_EDGE_kohm`` and ``CELL_ra_EDGE_kohm_um2``, where CELL is ``ebufn4``, ``buf4``, ``kit_ebufn4``, ``kit_ebufn2`` or ``kit_buf4`` and EDGE is ``rise`` or ``fall``. Our resistance times area over the kit's counterpart is printed as ``ebufn4_ra_ratio_EDGE`` and ``buf4_ra_ratio_EDGE``. The raw delays are printed as well, in seconds.

Results
-------

The tables come from one run of

.. code-block:: sh

   signoff sim signoff/culvert.toml drivers

at both CI corners, on commit 84a9e0f after ``make library``. The figures are rounded from that run's output. ``make figures`` runs the same bench in every ``make check``, and ``signoff run`` prints the four ratios as stretch rows.

typ_1p20V_27C
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - delay rise (ps)
     - delay fall (ps)
     - R rise (kOhm)
     - R fall (kOhm)
     - R x A rise (kOhm um2)
     - R x A fall (kOhm um2)
   * - culvert_ebufn_4
     - 90.6
     - 89.6
     - 1.819
     - 1.528
     - 57.2
     - 48.1
   * - sg13g2_ebufn_4
     - 102.7
     - 108.3
     - 1.485
     - 1.097
     - 40.4
     - 29.9
   * - sg13g2_ebufn_2
     - 103.5
     - 99.5
     - 2.901
     - 2.063
     - 52.6
     - 37.4
   * - culvert_buf_4
     - 78.3
     - 81.8
     - 0.609
     - 0.607
     - 8.85
     - 8.80
   * - sg13g2_buf_4
     - 87.9
     - 79.1
     - 0.736
     - 0.612
     - 10.69
     - 8.88

slow_1p08V_m40C
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - delay rise (ps)
     - delay fall (ps)
     - R rise (kOhm)
     - R fall (kOhm)
     - R x A rise (kOhm um2)
     - R x A fall (kOhm um2)
   * - culvert_ebufn_4
     - 133.3
     - 132.3
     - 2.798
     - 2.399
     - 88.0
     - 75.4
   * - sg13g2_ebufn_4
     - 153.9
     - 163.6
     - 2.296
     - 1.719
     - 62.5
     - 46.8
   * - sg13g2_ebufn_2
     - 154.3
     - 148.4
     - 4.502
     - 3.275
     - 81.7
     - 59.4
   * - culvert_buf_4
     - 114.1
     - 120.1
     - 0.895
     - 0.921
     - 12.99
     - 13.37
   * - sg13g2_buf_4
     - 130.3
     - 116.5
     - 1.088
     - 0.939
     - 15.80
     - 13.63

Against the kit
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_27C
     - slow_1p08V_m40C
   * - ebufn4_ra_ratio_rise
     - 1.416
     - 1.408
   * - ebufn4_ra_ratio_fall
     - 1.609
     - 1.613
   * - buf4_ra_ratio_rise
     - 0.828
     - 0.822
   * - buf4_ra_ratio_fall
     - 0.991
     - 0.981

Estimate from the device currents
---------------------------------

We estimate the slope of culvert_ebufn_4 from the on current of each output stack. For the pull-down stack, A and TE_B are low and Z is held at VDD. For the pull-up stack, A is at VDD, TE_B is low and Z is held at VSS. In the usual first-order model the stack is an equivalent resistance R_eq = 0.75 VDD / I_on, and the 50 % delay grows by ln 2 R_eq per unit of load, so the slope should be about 0.52 VDD / I_on. We take I_on at VDS = VDD, which already holds the channel-length modulation.

.. list-table::
   :header-rows: 1

   * - corner
     - edge
     - I_on (uA)
     - estimate (kOhm)
     - slope (kOhm)
     - estimate over slope
   * - typ_1p20V_27C
     - rise
     - 353.9
     - 1.763
     - 1.819
     - 0.969
   * - typ_1p20V_27C
     - fall
     - 417.9
     - 1.493
     - 1.528
     - 0.977
   * - slow_1p08V_m40C
     - rise
     - 205.7
     - 2.730
     - 2.798
     - 0.976
   * - slow_1p08V_m40C
     - fall
     - 237.0
     - 2.369
     - 2.399
     - 0.987

The currents and estimates in this table come from the on-current deck of ``tests/glue/test_drive_estimate.py``, run with pytest in ``build/venv`` on the same tree. The slopes are the resistances that the testbench prints as ``ebufn4_r_rise_kohm`` and ``ebufn4_r_fall_kohm`` in ``signoff sim signoff/culvert.toml drivers``, the same figures as in the tables above. The test reads them from ``build/signoff/culvert.sim.drivers/spec/drivers/CORNER/run.log``, so ``make figures`` must have run first.

The estimate reads 1 % to 3 % below the slope at both corners. The test holds each edge within 6 %. The measured edges differ by 19 % (typical) and 17 % (slow), and the test also requires them to differ by more than twice its tolerance, so a factor of 2 or a swap of rise and fall fails it.

Aims
----

- culvert_ebufn_4 was aimed at a resistance times area of at most half of sg13g2_ebufn_4's on both edges. This is missed. We reach 1.41 times the kit's on the rising edge and 1.61 times on the falling edge, at both corners, so about three times the aim. At 31.45 um2 the aim would need 0.64 kOhm rising and 0.47 kOhm falling at the typical corner, against 1.82 and 1.53 kOhm.
- culvert_ebufn_4 is also behind sg13g2_ebufn_2 on resistance times area (1.09 rising, 1.28 falling at the typical corner), although it drives harder than that cell. Its delay at 10 fF is 10 to 19 ps shorter than that of either kit three-state cell at the typical corner.
- culvert_buf_4 is held to the kit's resistance times area, and meets that on both edges at both corners with exactly the area of sg13g2_buf_4. It is 17 % to 18 % better rising, because its 3 x 1.82 um of PMOS is wider than the kit's 4 x 1.12 um. It is level with the kit falling (1 % to 2 % better), because 3 x 0.98 um of NMOS is almost the kit's 4 x 0.74 um.

The ebufn_4 aim is missed for these reasons:

- The Z column in the middle walls the channel off for the Metal1 and poly router, so only two data fingers fit per band, and each side needs its own enable inverter.
- The TE_B pin column sits over a diffusion break between the inverters and the stacks.
- As a result the stacks have 1.96 um of NMOS and 3.64 um of PMOS per device against the kit's 2.96 and 4.48 um, in 16 % more area.
- The taller template does not make up for this. Its 0.98 um NMOS finger is 32 % wider than the kit's 0.74 um, about what the 33 % taller row costs in area, so only the PMOS gains per unit area.
