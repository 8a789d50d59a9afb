The pass-transistor mux
=======================

Design
------

culvert_mux2p_1 is the complementary pass-transistor mux of the thesis ("New Methodologies for Low-Power High-Performance Digital VLSI Design", Section 3.3.2, Fig. 3.9) made single-ended for our row. X = S ? A1 : A0, with the kit's pin names.

- Two NMOS pass devices steer A0 (gated by S_N) and A1 (gated by S) onto the inner node N. A small inverter makes S_N.
- The restoring inverter turns N into NB. Its PMOS is narrow, so it switches on a degraded high.
- The PMOS restorer from VDD to N is gated by NB and pulls a passed high up to VDD.
- The output inverter drives X from NB.

N and NB are named in the CDL and carried as net names on the layout, so the extracted netlist keeps them (``n`` and ``nb``) and the bench reaches them as ``xNAME.n`` and ``xNAME.nb``.

.. list-table::
   :header-rows: 1

   * - device
     - W (um), L = 0.13 um
   * - pass devices, each
     - 0.98
   * - restoring inverter, NMOS / PMOS
     - 0.98 / 0.30
   * - restorer, PMOS
     - 0.30
   * - output inverter, NMOS / PMOS
     - 0.74 / 1.12
   * - select inverter, NMOS / PMOS
     - 0.50 / 0.80

The cell is 11 sites (5.28 x 5.04 um, 26.6 um2), against 19.4 um2 for culvert_mux2_1 and 18.1 um2 for sg13g2_mux2_1. The 0.30 um PMOS devices are the narrowest that hold a diffusion contact in our band. The pass devices lie in one diffusion run ``A1 | S | N | S_N | A0`` under the restorer.

Testbench
---------

``benches/passmux.sp`` is the bench ``passmux``. signoff runs it on the extracted culvert_mux2p_1, culvert_mux2_1 and sg13g2_mux2_1 in one deck, at every temperature that a row of the lock names (-40, 27 and 125 C) on both CI corners. Each measurement has copies of its own.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - internal_high_v
     - N 10 ns after the edge that drives it high. In culvert_mux2p_1 a source holds NB at VDD, so the restorer stays off. In the static cells N is the node before the output inverter (``x_n``, ``net6``), which rises on the falling edge of the selected input.
   * - internal_high_dc_v
     - the same level at the operating point
   * - restore_vm_v
     - the level of N at which the inverter that N drives crosses VDD/2, from a DC sweep with the restorer in place
   * - high_margin_v
     - internal_high_dc_v minus restore_vm_v
   * - restored_deficit_v
     - VDD minus N 10 ns after the edge, with the restorer free
   * - state_power_nw
     - DC power from the supply and the three input drivers with A1 = 1, A0 = 0, S = 0, and state_power_mirror_nw with A0 = 1, A1 = 0, S = 1
   * - branch_power_nw
     - the part of state_power_nw drawn from the A1 driver, the leakage through the off branch
   * - delay_worst_ps
     - the slowest of A0, A1 and S to X at 10 fF, both edges, from one ideal 100 ps ramp
   * - energy_fj, edp_fj_ns
     - supply energy of one up and one down toggle of A0 at 10 fF less the leakage over the cycle, and that energy times delay_worst_ps

The locked rows take ``mux2p_high_margin_v`` (at least 0.20 V at -40 C), ``mux2p_restored_deficit_v`` (at most 0.05 V at -40 C), ``mux2p_state_power_ratio`` (culvert_mux2p_1 over sg13g2_mux2_1, at most 1.5 at 125 C) and the stretch row ``mux2p_delay_ratio`` (over culvert_mux2_1, at most 1.0 at every temperature). ``test_passmux`` repeats each kind of figure another way: the pass level with the pass device alone, the restoring threshold with a square-law estimate from the device sizes, the state power from a fresh operating point, and the switching energy from a second transient.

Sizing
------

The first seven sizings were tried at schematic level with the kit's models, on culvert_mux2_1's and sg13g2_mux2_1's CDL beside them. The margin and the delay ratio at -40 C are at ss, 1.08 V, and the state power ratio at 125 C. The select inverter was 0.50 / 0.80 um except in wide (0.50 / 1.20) and fast (0.36 / 0.60). Our band contacts no PMOS under 0.30 um, so the 0.15 um devices were drawn at 0.30 um, and the last two rows are drawn cells after extraction, from ``signoff sim signoff/culvert.toml passmux``.

.. list-table::
   :header-rows: 1

   * - sizing
     - pass
     - restoring N / P
     - restorer
     - output N / P
     - high_margin_v, ss
     - power ratio, tt / ss
     - delay ratio, tt 27 C / ss -40 C
   * - plan
     - 0.98
     - 0.98 / 0.50
     - 0.30
     - 0.98 / 1.82
     - 0.339
     - 1.56 / 1.61, missed
     - 2.13 / 11.9
   * - kitout
     - 0.98
     - 0.98 / 0.50
     - 0.30
     - 0.74 / 1.12
     - 0.339
     - 1.28 / 1.27
     - 2.02 / 10.7
   * - skew
     - 0.98
     - 0.98 / 0.15
     - 0.15
     - 0.74 / 1.12
     - 0.365
     - 1.19 / 1.17
     - 1.77 / 8.9
   * - lean
     - 0.98
     - 0.98 / 0.15
     - 0.15
     - 0.50 / 0.80
     - 0.365
     - 1.06 / 1.01
     - 1.71 / 8.0
   * - wide
     - 2 x 0.98
     - 0.98 / 0.15
     - 0.15
     - 0.50 / 0.80
     - 0.376
     - 1.33 / 1.24
     - 1.58 / 6.6
   * - fast
     - 2 x 0.98
     - 2 x 0.98 / 0.15
     - 0.15
     - 0.50 / 0.80
     - 0.376
     - 1.56 / 1.43, missed
     - 1.57 / 5.9
   * - inverting, no output inverter
     - 0.98
     - 0.98 / 0.50
     - 0.15
     - none
     - 0.339
     - 0.70 / 0.59
     - 2.11 / 13.7
   * - wide as drawn (14 sites), extracted
     - 2 x 0.98
     - 0.98 / 0.30
     - 0.30
     - 0.50 / 0.80
     - 0.367
     - 1.43 / 1.34
     - 2.36 / 11.2
   * - skew as drawn (11 sites), extracted, built
     - 0.98
     - 0.98 / 0.30
     - 0.30
     - 0.74 / 1.12
     - 0.355
     - 1.29 / 1.27
     - 2.61 / 14.5

The margin and the restored level hold in every sizing, so the choice is between delay, state power and drive. The power ratio grows with the output inverter's PMOS, whose leakage through the off device is most of the state power (plan against kitout and lean). Doubling the pass devices gains most on delay, doubling the restoring NMOS as well costs the power row at tt, and dropping the output inverter (an inverting mux, one stage less) is slower, because the restoring inverter with its 0.50 um PMOS then drives the load.

We drew wide first. It is the fastest sizing that meets the power row, but its 0.50 / 0.80 um output inverter drives about 1.4 times more weakly than sg13g2_mux2_1's, which is short of a drive-1 cell, and its power ratio of 1.43 leaves little room for the fast corner. We built skew instead. Its output inverter is the kit's, its power ratio is 1.29 and it is three sites narrower, and it is 1.3 times slower than wide in the cold. No sizing comes near the delay aim in the cold.

Results
-------

The tables come from ``signoff sim signoff/culvert.toml passmux`` on the extracted netlists of this tree, run by ``make library``. In the rows below, tt is typ_1p20V_27C (tt, 1.2 V) and ss is slow_1p08V_m40C (ss, 1.08 V), each at the temperature named.

Levels of N
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell, corner at -40 C
     - internal_high_v
     - internal_high_dc_v
     - restore_vm_v
     - high_margin_v (at least 0.20)
     - restored_deficit_v (at most 0.05)
   * - culvert_mux2p_1, tt
     - 0.790
     - 0.992
     - 0.534
     - 0.458
     - 0.000
   * - culvert_mux2p_1, ss
     - 0.621
     - 0.852
     - 0.497
     - 0.355, met
     - 0.000, met
   * - culvert_mux2_1, ss
     - 1.080
     - 1.080
     - 0.545
     - 0.535
     - 0.000
   * - sg13g2_mux2_1, ss
     - 1.080
     - 1.080
     - 0.542
     - 0.538
     - 0.000

At ss and -40 C, N of culvert_mux2p_1 is still 0.23 V under its DC level 10 ns after the edge. That slow tail below VDD minus the pass device's threshold is what the delay shows.

State power at 125 C
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell, corner
     - state_power_nw
     - state_power_mirror_nw
     - branch_power_nw
   * - culvert_mux2p_1, tt
     - 9.02
     - 10.77
     - 1.86
   * - culvert_mux2_1, tt
     - 8.88
     - 10.63
     - 0.04
   * - sg13g2_mux2_1, tt
     - 7.02
     - 8.78
     - 0.00
   * - culvert_mux2p_1, ss
     - 1.036
     - 1.298
     - 0.185
   * - culvert_mux2_1, ss
     - 1.095
     - 1.356
     - 0.004
   * - sg13g2_mux2_1, ss
     - 0.817
     - 1.086
     - 0.000

``mux2p_state_power_ratio`` is 1.285 (tt) and 1.268 (ss), under the limit of 1.5. The off branch carries 21 % (tt) and 18 % (ss) of culvert_mux2p_1's state power, where the static cells' inputs drive only gates. The rest is the leakage of the inverters, as in the static cells.

Delay and energy
~~~~~~~~~~~~~~~~

Slowest delay at 10 fF in ps, and energy of one cycle in fJ. The switching power at a toggle rate f is that energy times f, so 38 fJ is 3.8 uW at 100 MHz, and the thesis's power per MHz compares as the energy does.

.. list-table::
   :header-rows: 1

   * - cell
     - tt -40 C
     - tt 27 C
     - tt 125 C
     - ss -40 C
     - ss 27 C
     - ss 125 C
   * - culvert_mux2p_1, delay
     - 455.5
     - 331.3
     - 245.2
     - 2853
     - 1264
     - 594.6
   * - culvert_mux2_1, delay
     - 125.5
     - 126.8
     - 126.8
     - 196.6
     - 197.0
     - 192.4
   * - sg13g2_mux2_1, delay
     - 145.3
     - 147.0
     - 148.4
     - 230.9
     - 231.1
     - 225.9
   * - culvert_mux2p_1, energy
     - 38.29
     - 38.09
     - 38.29
     - 30.87
     - 30.69
     - 30.71
   * - culvert_mux2_1, energy
     - 34.67
     - 34.80
     - 35.26
     - 27.89
     - 28.01
     - 28.26
   * - sg13g2_mux2_1, energy
     - 30.88
     - 31.03
     - 31.49
     - 25.02
     - 25.10
     - 25.32
   * - mux2p_delay_ratio
     - 3.63
     - 2.61
     - 1.93
     - 14.51
     - 6.42
     - 3.09
   * - mux2p_edp_ratio
     - 4.01
     - 2.86
     - 2.10
     - 16.06
     - 7.03
     - 3.36

The slowest arc is S rising at every temperature, and every rising arc of culvert_mux2p_1 is set by N's rise through the pass device. Its falling arcs (197 to 226 ps at tt, 307 to 362 ps at ss) are within 1.9 times culvert_mux2_1's. The stretch aim of 1.0 is missed everywhere, by the most in the cold, and stands in ``signoff/pending`` as ``brief:aim:mux2p_delay``.

Against the thesis
------------------

The thesis sizes each gate for least energy times delay in a chain of ten with a fan-out of two (Section 3.6.1), in 0.25 to 0.8 um processes at 2.5 to 5 V. Table 3.5 gives the MUX row normalised to CMOS at 0.25 um.

.. list-table::
   :header-rows: 1

   * - source
     - power or energy
     - delay
     - energy times delay
   * - thesis, CPL against CMOS, 0.25 um, 2.5 V, Vthn 0.45 V
     - 1.66
     - 0.47
     - 0.37
   * - culvert_mux2p_1 against culvert_mux2_1, tt, 1.2 V, 27 C
     - 1.09
     - 2.61
     - 2.86
   * - the same, ss, 1.08 V, -40 C
     - 1.11
     - 14.51
     - 16.06

The CPL advantage does not survive at 1.2 V. A pass device passes a high only up to VDD minus its threshold, raised by the body effect, and it approaches that level with a current that falls off as the overdrive vanishes. At 0.25 um the thesis had VDD over Vthn of 5.6 (2.5 V over 0.45 V). Here the constant-current threshold of the kit's lv NMOS (100 nA a square, as ``test_passmux`` takes it) is 0.50 V at ss and -40 C and 0.29 V at tt and 125 C, so VDD over Vthn is 2.2 in the cold slow corner and 4.1 in the hot typical one. With N reaching only 0.85 V at DC in the cold, the restoring inverter sees 0.36 V of margin but a slow ramp, and the delay ratio follows the threshold: 14.5 at -40 C, 6.4 at 27 C and 3.1 at 125 C at ss. The thesis's CPL gate also had complementary outputs and no output stage, where ours adds the restoring and output inverters to give a single-ended cell with a full-swing, buffered output. Its energy stays within 11 % of the static mux, because the switched capacitance is similar. The cell is therefore a study of the style, not a faster mux, and culvert_mux2_1 remains the mux to use.
