culvert-mux specification
=========================

Every cell of the library sits on one row template, 5.04 um tall, that is taller than the kit's 3.78 um row. The extra height buys wide fingers in the series stacks of muxes and tri-state drivers and a channel of three poly-contact tracks between the NMOS and PMOS bands. The template does not abut sg13g2_stdcell, so the library carries its own inverter, ties, tap and fill cells.

All numbers below are in um, measured from the cell's lower edge, unless a unit is given. Rule names are the kit's (SG13G2 layout rules, as coded in the KLayout rule file ``sg13g2_tech_default.json`` of the PDK).

Template
--------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height
     - 5.04, twelve Metal1 tracks of 0.42 (track k at y = 0.42 k)
   * - site
     - ``culvert_site``, 0.48 x 5.04; a cell is a whole number of sites wide
   * - rails
     - Metal1, 0.44 wide, centred on y = 0 (VSS) and y = 5.04 (VDD), across the whole cell
   * - signal rows
     - tracks 2 to 10 (y = 0.84 to 4.20); tracks 1 and 11 only carry straps into their own rail
   * - NMOS band
     - Activ from 0.48 to 1.46, fingers up to 0.98, each device drawn from the band's lower edge
   * - channel
     - tracks 4, 5 and 6 (y = 1.68, 2.10, 2.52) for poly contacts, poly and Metal1 crossings
   * - PMOS band
     - Activ from 2.74 to 4.56, fingers up to 1.82, each device drawn from the band's upper edge
   * - diffusion contacts
     - NMOS contacts end at or below 1.37, PMOS contacts start at or above 2.83, so that a strap keeps M1.b from wires on tracks 4 and 6
   * - NWell
     - from 2.10 to 5.43 (0.39 past the top edge), across the whole cell
   * - pSD
     - from 2.40 to 4.86 in every cell, the tap cell included, across the whole cell
   * - cell sides
     - every shape but the rails, NWell and pSD keeps half of its layer's spacing from the left and right edges (Activ 0.105, GatPoly, Cont and Metal1 0.09)
   * - pin columns
     - each signal pin has a Metal1 pad of 0.32 x 0.29 whose centre lies within 0.055 of a Metal2 track at x = 0.24 + 0.48 k, so that a Via1 with its enclosure lands on the track inside the pad

Vertical stack
~~~~~~~~~~~~~~

The stack below is recomputed from the kit's rule file by ``culvert stack`` and by the unit test ``test_template``. The generator refuses to draw a cell when any line of it fails. A gate facing a tap across a rail is part of the stack, because the tap's ptap and ntap strips straddle the row boundary into the flipped row.

.. list-table::
   :header-rows: 1

   * - rule
     - between
     - drawn
     - rule value
   * - M1.b
     - VSS rail and a wire on track 2; a wire on track 10 and the VDD rail
     - 0.54
     - 0.18
   * - Act.b
     - NMOS Activ and the tap's ptap (top at 0.15)
     - 0.33
     - 0.21
   * - Gat.d
     - NMOS gate end cap (Gat.c 0.18 below Activ) and the tap's ptap
     - 0.15
     - 0.07
   * - pSD.j, pSD.d
     - NMOS gate or Activ and the tap's pSD (top at 0.18)
     - 0.30
     - 0.30, 0.18
   * - pSD.c1, pSD.a
     - the ptap's pSD enclosure and height
     - 0.03, 0.36
     - 0.03, 0.31
   * - Cnt.c, Cnt.g2
     - a ptap contact centred on the VSS edge, in Activ and in pSD
     - 0.07, 0.10
     - 0.07, 0.09
   * - Cnt.c
     - NMOS Activ top and the highest diffusion contact
     - 0.09
     - 0.07
   * - M1.b
     - an NMOS strap and a wire on track 4
     - 0.18
     - 0.18
   * - Cnt.e, Gat.d
     - a poly contact and its pad on track 4, and NMOS Activ
     - 0.14, 0.07
     - 0.14, 0.07
   * - Gat.b
     - poly pads on tracks 4 and 6 of one gate column
     - 0.54
     - 0.18
   * - Cnt.e, Gat.d
     - a poly contact and its pad on track 6, and PMOS Activ
     - 0.14, 0.07
     - 0.14, 0.07
   * - M1.b
     - a PMOS strap and a wire on track 6
     - 0.18
     - 0.18
   * - M1.b
     - a VSS strap that ends at a contact on track 2, and a wire on track 3
     - 0.21
     - 0.18
   * - M1.b
     - a wire on track 7, and a VDD strap that ends at a contact on track 8
     - 0.21
     - 0.18
   * - Cnt.c
     - PMOS Activ bottom and the lowest diffusion contact
     - 0.09
     - 0.07
   * - NW.c, NW.d
     - NWell and PMOS Activ, NWell and NMOS Activ
     - 0.64, 0.64
     - 0.31, 0.31
   * - NW.e, NW.f
     - NWell and the tap's ntap, NWell and the ptap
     - 0.24, 1.95
     - 0.24, 0.24
   * - pSD.c, pSD.i
     - pSD and PMOS Activ or gate, below and above
     - 0.34, 0.30
     - 0.18, 0.30
   * - pSD.d, pSD.j
     - pSD and NMOS Activ or gate
     - 0.94
     - 0.18, 0.30
   * - pSD.d1
     - pSD and the ntap (bottom at 4.89), and the ntap and the flipped row's pSD (at 5.22)
     - 0.03, 0.03
     - 0.03
   * - pSD.b
     - pSD of this row and of the flipped row above
     - 0.36
     - 0.31
   * - Cnt.g1, Cnt.c
     - an ntap contact centred on the VDD edge, to pSD and in Activ
     - 0.10, 0.07
     - 0.09, 0.07
   * - Act.b, Gat.d
     - PMOS Activ or its gate end cap and the tap's ntap
     - 0.33, 0.15
     - 0.21, 0.07
   * - Act.b
     - PMOS Activ of this row and of the flipped row above
     - 0.96
     - 0.21

Two poly contacts are never placed on adjacent channel tracks of one column, because their 0.30 um pads would be 0.12 um apart, under Gat.b. A gate column can therefore carry contacts on tracks 4 and 6 together, which splits its NMOS and PMOS gates (S and S_N in culvert_mux2_1, TE and TE_B in the drivers).

The bands moved from the plan's first values (NMOS from 0.36, PMOS up to 4.64) to the values above. With the first values a gate faces a tap across the rail with 0.03 um to its ptap (Gat.d 0.07) and pSD passes the PMOS gate by 0.22 um (pSD.i 0.30). The design review table has the run that showed it.

Routing grid
~~~~~~~~~~~~

Columns alternate between diffusion and gate columns. The router works on GatPoly, Metal1, poly contacts and pin pads. Poly runs only in gate columns and, across the channel, in diffusion columns. Poly contacts sit on channel tracks of gate columns. Tracks 1 and 11 carry only straps into their own rail.

A cell whose ``.sym`` has a ``metal2`` line may also run horizontal Metal2 on the signal tracks that the line names, with a Via1 down to Metal1 at any node. Metal2 is an obstruction to the block router, so a Via1 costs six Metal1 steps on each side and a Metal2 step 1.4 of one, and Metal2 never runs vertically. A Via1 has a Metal1 pad of a pin's size (0.32 x 0.29 um), so two vias on neighbouring tracks of one column are refused under M1.b, while two Metal2 wires there stand 0.22 um apart (M2.b 0.21 um). The Metal2 of nets that are not pins goes into the LEF as OBS. Only culvert_mux4_1 uses Metal2, on tracks 9 and 10.

Cell sources
~~~~~~~~~~~~

Each cell has a CDL schematic and a ``.sym`` placement in ``cells/NAME/``. The generator draws them as written or stops with the file and line of the first entry it cannot draw. These entries stop it:

- a device other than ``sg13_lv_nmos`` or ``sg13_lv_pmos``, or with ``m`` other than 1 (fingers are given as ``ng``)
- an NMOS body other than VSS or a PMOS body other than VDD, because the taps tie the substrate and the NWell to the rails
- a finger width (``w`` over ``ng``) off the 5 nm grid
- a port without a direction in ``*.PININFO``
- a ``metal2`` line that names no whole track numbers, a track twice or a track outside the signal tracks 2 to 10
- two devices on one gate column, a diffusion column that would join two nets, two pins on one column, or a port without a pin column
- a ``contacts`` line whose column holds no contacted diffusion in its band, names a track outside the band, or names a track that a finger beside the column cannot hold
- a ``bridge`` line off tracks 4 and 6 or without gates of one net on both sides, and a ``route`` line for a net the schematic lacks, on poly or Metal1 off the channel tracks, or on Metal2 off the tracks of the ``metal2`` line

Three entries trade a wire for cell width where the router cannot find the trade itself.

- ``contacts COLUMN BAND TRACKS`` puts the contacts of a diffusion column on the named Metal1 tracks only. A rail column's strap then ends at its last contact, so a net can run along the inner edge of the band (track 3 in the NMOS band, track 7 in the PMOS band) across it. The finger beside the column must reach past each contact by Cnt.c, so a contact on track 2 or 10 needs a finger of at least 0.51 um, and one on track 3 or 9 at least 0.93 um.
- ``route NET LAYER TRACK`` names the track and layer that a net prefers, a channel track for ``poly`` or ``metal1`` and a track of the ``metal2`` line for ``metal2``. The router prices every horizontal step of the net elsewhere, on either layer. The hint is met when the net's run on that layer between its first and last terminal there lies on the track, and a cell whose hint is not met stops with the net and the hint. A drain column that links the bands is vertical, so it does not count against a hint.
- ``bridge COLUMN TRACK`` places a poly contact on a diffusion column in the channel, on track 4 for NMOS gates and track 6 for PMOS gates, and joins the split gates on either side with one poly bar as tall as the contact's pad, so two enable gates around a rail column share one pad.

The router also prices cell width. A vertical Metal1 step in a diffusion column that has no contact in either band costs more than a detour of four tracks, because the compactor would have to open that column from the rule pitch. A poly run along a channel track past such a column is not priced. Two gates that share an uncontacted column with nothing else in it then sit 0.31 um apart (Gat.a plus Gat.b), and two around a contacted column 0.51 um apart (Cnt.f on both sides).

Tap and fill cells
------------------

``culvert_tap`` is 3 sites (1.44) wide and has no devices. Its ptap Activ runs from -0.15 to 0.15 under a pSD strip from -0.18 to 0.18, and its ntap Activ from 4.89 to 5.19. Both strips stay 0.24 in from the cell's sides (NW.e at a row end). The contacts on them have their left edges at x = 0.16 + 0.48 k, so the contacts of taps in adjacent rows either coincide or stay a contact pitch apart and never merge into bars.

Tap policy: a ``culvert_tap`` in every row at a pitch of at most 15 um, and one at each end of every row as the endcap. Every N+ diffusion then lies within 15 um of a ptap (LU.b allows 20 um), and the row ends get NWell and pSD enclosure from the tap.

``culvert_fill_1`` and ``culvert_fill_4`` carry the rails, NWell and pSD only. A gap of one site between two cells leaves an NWell notch of 0.48 um, under NW.b (0.62), so every gap of a routed row is filled.

Cells
-----

A cell is named ``culvert_FUNCTION_DRIVE``. Pin names follow the kit, so that a block designer can exchange a kit cell for ours by name, and the supplies are VDD and VSS. Every cell uses only ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - function
     - devices (W in um)
   * - culvert_inv_2
     - A, Y
     - Y = !A
     - NMOS 2 x 0.98, PMOS 2 x 1.82
   * - culvert_buf_4
     - A, X
     - X = A
     - input inverter 0.98 / 1.82, output inverter 3 x 0.98 / 3 x 1.82
   * - culvert_mux2_1
     - A0, A1, S, X
     - X = S ? A1 : A0
     - select inverter 0.50 / 0.80, two gated stacks of 0.74 / 1.30, output inverter 0.98 / 1.82
   * - culvert_ebufn_4
     - A, TE_B, Z
     - Z = A while TE_B = 0, else high-Z
     - data inverter 0.98 / 1.82, enable inverter 0.74 / 1.12, two output units, each with 4 x 0.98 NMOS and 4 x 1.82 PMOS
   * - culvert_einvn_8
     - A, TE_B, Z
     - Z = !A while TE_B = 0, else high-Z
     - enable inverter 0.74 / 1.12, four output units, each with 4 x 0.98 NMOS and 4 x 1.82 PMOS
   * - culvert_mux2_4
     - A0, A1, S, X
     - X = S ? A1 : A0
     - select inverter 0.74 / 1.30, each branch two gated stacks of 0.98 / 1.82, output inverter 4 x 0.98 / 4 x 1.82
   * - culvert_mux4_1
     - A0, A1, A2, A3, S0, S1, X
     - X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)
     - two select inverters 0.64 / 1.00, four gated stacks of 0.74 / 1.30, transmission gates 0.74 / 1.30, output inverter 0.98 / 1.82
   * - culvert_mux2p_1
     - A0, A1, S, X
     - X = S ? A1 : A0
     - select inverter 0.50 / 0.80, NMOS pass devices 0.98, restoring inverter 0.98 / 0.30, PMOS restorer 0.30, output inverter 0.74 / 1.12
   * - culvert_tiehi
     - L_HI
     - L_HI = 1
     - 4 devices; the output PMOS gate is driven, not tied to a rail
   * - culvert_tielo
     - L_LO
     - L_LO = 0
     - 4 devices; the output NMOS gate is driven, not tied to a rail
   * - culvert_tap
     - none
     - ntap and ptap, also the endcap
     - none
   * - culvert_fill_1, culvert_fill_4
     - none
     - rails, NWell and pSD
     - none

culvert_mux2_1 is sized for this template, not copied from the kit, and is 8 sites (3.84 um) wide. Its select devices sit next to X_N in both stacks, so gate columns 5 and 7 each carry S in one band and S_N in the other. S reaches both select gates on poly track 5 and passes under A0, whose gates are joined on Metal1 between poly contacts on tracks 4 and 6. S_N runs along track 7 to column 5, drops to its contact on track 4 there and crosses column 6 on track 6 to its contact in column 7, so S and S_N cross in column 5. X_N is not joined through the channel. Its NMOS drains reach the output gate along track 3, over the rail column whose VSS contact stops on track 2, and its PMOS drains along track 7. The route hint on A0 (poly track 4) keeps A0's gate poly out of the stack column 4, which would otherwise hold column 5 off by Gat.b.

culvert_buf_4 has the area of sg13g2_buf_4 (14.5 um2) and at least its drive, because its three output fingers are 2.94 um of NMOS and 5.46 um of PMOS against the kit's 2.96 and 4.48 um.

culvert_ebufn_4 places, from left to right, the data inverter, an empty gate column, the Z column that links the bands, two output units, an empty gate column under the TE_B pin, and the enable inverter. A unit is ``Z | D | x | EN | rail | EN | x | D | Z``, where D is a data gate, EN an enable gate, x an uncontacted stack node and rail a VSS or VDD column, and neighbouring units share their Z column. Z runs along the band edges on tracks 3 and 7, over rail columns whose contacts stop on track 2 (VSS) and tracks 8 to 10 (VDD). The data gates run the full height and D_N joins them on poly track 5, which passes between the split enable gates. TE joins the NMOS enable gates on Metal1 track 4 and TE_B the PMOS enable gates on track 6, each through a bridge on the rail column between two enable gates. D_N leaves the data inverter's drain on Metal1 and steps onto poly in the empty gate column, because the Z link blocks Metal1 in the channel. The enable inverter sits at the far end with its TE drain outermost, so that TE_B and TE leave it on their tracks without crossing the drain column. At the rule pitch the four data and four enable fingers of a band span 3.28 um from the first Z column to the last, and the cell is 13 sites (6.24 um). The Z pin sits on the middle Z column, on track 3, and not on the link column, because there the pin's step onto its Metal2 track costs 0.095 um and a fourteenth site.

culvert_einvn_8 has the output units of culvert_ebufn_4 without its data inverter. From left to right it places the Z column that links the bands, four units, an empty gate column under the TE_B pin and the enable inverter with its TE drain outermost. A steps from its pin pad onto poly on track 4 of the first data gate and runs on poly track 5 through the eight data gates of each band. TE, TE_B and Z take the tracks, contacts and bridges of culvert_ebufn_4. The cell is 18 sites (8.64 um). Its columns stand at the rule pitch except in three places:

- The A pin pad keeps M1.b from the Z link, so the first data gate sits 0.42 um from the link instead of 0.255 um, and A's poly pad holds the next enable gate 0.085 um further out by Gat.b.
- The TE_B pin column is pushed onto its Metal2 track, which the Act.b step between the last Z column and the enable inverter's rail column absorbs.
- The TE drain keeps M1.b from the Metal1 of the TE_B poly contact.

The Z pin sits on the second Z column, on track 3, whose position lies within 0.055 um of a Metal2 track. On the middle Z column the pin is pushed 0.24 um, and the cell becomes 19 sites.

culvert_mux2_4 is 17 sites (8.16 um). Each branch is ``rail | select | x | data | X_N | data | x | select | rail``, two stacks in parallel with the data devices at X_N, and the two branches share a rail column. X_N passes the rail columns on tracks 3 and 7, whose contacts stop on track 2 and on tracks 8 to 10, and links its bands in the last rail column before the output inverter. Route hints put S_N on Metal1 track 4, X_N on poly track 5 and X on Metal1 track 5.

culvert_mux4_1 is 24 sites (11.52 um). From left to right it places the S0 inverter, the A0 and A1 stacks onto LOW, the A2 and A3 stacks onto HIGH, the S1 inverter, an empty gate column, the transmission gates on S1 with XB between them, an empty gate column and the output inverter. A stack pair is ``rail | data | x | select | LOW | select | x | data | rail``, and the stacks and both inverters share their rail columns, so the select gates of each pair are split with S0 in one band and S0_N in the other, and so are the transmission gates with S1 and S1_N. With poly and Metal1 alone the router left a select net or LOW unrouted at every placement tried (29 to 41 columns), so the ``.sym`` lets Metal2 run on tracks 9 and 10. Five ``contacts`` lines put NMOS contacts on track 2 only, and the router gives up without any one of them, so like culvert_mux2_1 the cell depends on the router's tie-breaks.

culvert_mux2p_1 is 11 sites (5.28 um). From left to right it places the output inverter and the restoring inverter around a shared rail column, an empty gate column, the pass devices in one diffusion run ``A1 | S | N | S_N | A0`` with the restorer above the A1 device, an empty gate column and the select inverter. Gate column 7 carries S on the NMOS band and NB on the PMOS band. PMOS devices narrower than 0.30 um hold no diffusion contact in our band, which sets the restoring PMOS and the restorer. Its sizing is in ``doc/studies/passmux.rst``.

Each logic cell's function is written in ``cells/NAME/NAME.function`` (for example ``X = (!S & A0) | (S & A1)``, and for a three-state output a second line such as ``Z.three_state = TE_B``). The Liberty and Verilog functions are taken from that file, never from the schematic or the layout, so a wrong schematic cannot agree with its own views. The characteriser stops when an input or output of the schematic has no place in the function.

Characterisation
----------------

``culvert characterize signoff/culvert.toml`` simulates the netlists that ``signoff extract`` writes, at every corner of the configuration and its includes, and writes ``build/lib/culvert_CORNER.lib``. Units and thresholds are the kit's.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - delay
     - 50 % of the input to 50 % of the output
   * - transition
     - 20 % to 80 % of the output, written as measured
   * - input waveform
     - a straight ramp whose 20 % to 80 % time is the slew index
   * - slew index (ns)
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - load index (pF)
     - 0.001, then 0.078, 0.13, 0.216, 0.36, 0.6 and 1.0 times 0.3 pF per unit of drive (the number at the end of the cell's name), as in the kit
   * - max_capacitance
     - per output and corner, the largest load at which every enable and data arc keeps its output slew within max_transition (2.5074 ns) at the largest input slew, interpolated between load points and rounded down to 0.01 fF, or the last load index point where no arc reaches it
   * - input capacitance
     - charge through the input source over the swing, at the middle grid point, averaged over the pin's runs, rising and falling apart
   * - leakage
     - DC power of every source in each input state, with ``when``, and their mean as the cell's figure
   * - energy
     - supply charge times VDD over each half of the run, less leakage over that time and less C VDD squared of the load on the edge that charges it
   * - enable delay and transition
     - as a data arc, after the driver has driven the output to its level, been turned off at 0.1 ns and had the output parked at the other rail by a switch from 0.2 to 1.7 ns, with the pin turning it on again at 2 ns; the inner stack nodes then hold the charge of a driver parked on a bus, as signoff's arcs check sets them
   * - disable delay
     - the output held at VDD/2 by a source, from 50 % of the pin to the time the driver's current has fallen to a tenth of its value before the edge, taken at each slew and written for every load
   * - disable transition
     - the driver's current falling from nine tenths to one tenth of its value before the edge, written as a time like a slew
   * - three-state output capacitance
     - charge through a source that ramps the output from VSS to VDD and back with the driver off, in every off state, averaged over the states

An arc is characterised only in the side states where the output depends on its pin. Data arcs of a three-state output run with the driver on. Every side state runs the whole grid. States whose delays lie within 5 % or 2 ps of each other's at every grid point, on both output edges, form a group. Each table of a group (delay, transition and energy) takes at every point the largest figure among its members, so the slowest member stands at each point, whichever member that is. A group is written with ``when`` and its ``sdf_cond`` unless it is the only arc of its pin. The S arcs of culvert_mux2_1 are split by sense, so timing analysis takes the path through the select inverter for setup and the direct one for hold. Beside the groups of a pin stands one arc without a condition, as in the kit's Liberty, for tools that drop conditions. Each of its tables is the largest over the groups at every point, and it is ``non_unate`` where the groups differ in sense, so S rising to X rising is still timed. OpenSTA's ``write_sdf`` then writes one COND entry per group and one plain IOPATH. ``tests/glue/test_when_groups.py`` simulates every member of each group again at the four corners and the middle point of the table, and the slowest must lie within 5 % or 2 ps of the group's table.

A weak driver reaches max_transition before the end of its load index, and its limit is then set where the slew meets max_transition, at each corner apart. The release 1 culvert_ebufn_4 had 3.0 ns of slew at 1.2 pF at the typical corner and 4.5 ns at the slow one, and got 0.969 and 0.664 pF. The redrawn cell stays at 2.25 ns at 1.2 pF and the slow corner, so its limit is the end of the index. signoff does not judge max_capacitance. ``tests/glue/test_max_load.py`` loads culvert_ebufn_4 with the slow limit and drives its slowest input edge into the data and enable arcs. The worst output slew must lie within 5 % of max_transition for a limit inside the index, and under it (to 5 %) for one at its end. OpenSTA must find no slew or load violation at the limit of each corner and one at 10 % past it.

Enable and disable arcs are run in every side state in which the pin turns the driver on or off. The rise tables of an enable arc come from the states that leave the output at 1, and those of a disable arc from the states that held it at 0 (0 to Z), as Liberty reads them. Where several states give an edge, the one slowest at the middle grid point gives its tables. An enable arc has internal power from the supply charge of its edge. A disable arc has none, because its held output draws current from the source, not the supply. signoff simulates neither disable arcs nor the capacitance of a three-state output, and its arcs check compares only the sum of a pin's rise and fall energy. ``tests/glue/test_three_state_figures.py`` therefore takes the disable delays and slews, the output capacitance and the energy of each enable edge another way on the extracted culvert_ebufn_4 and compares them with its datasheet and its Liberty, and ``tests/glue/test_edge_energy.py`` does the same for the energy of each edge of culvert_inv_2. Each pair of edges must differ by more than twice its tolerance, so that a swap of the edges fails.

Some three-state delays of culvert_ebufn_4 are negative, and they are physical. The disable ``cell_fall`` at slow_1p08V_m40C is negative from the 0.174 ns slew upwards (35 of 49 entries, down to -0.331 ns), and the enable ``cell_rise`` at typ_1p20V_27C is negative at 1 fF for the two slowest slews (-0.041 and -0.257 ns). Both edges are made by the PMOS enable devices, which TE_B gates directly with no stage between. At ss and -40 C the driver's current has fallen to a tenth while TE_B is still at 0.454 V, below 50 % of 1.08 V, so a slow ramp turns the driver off before the pin reaches 50 %. At tt and 27 C the PMOS turns on while TE_B is still above 50 %, and 1 fF lets Z reach 50 % first. ``tests/glue/test_negative_delays.py`` runs decks of its own. For the disable arc, two copies of the cell share one TE_B ramp, one held at VDD/2 as the characteriser holds it, and one pulled towards VSS through 20 kOhm with 1 fF, whose delay ends when Z has fallen by 10 % of VDD from its driven level. The pulled figure depends on the pull and on the move, so it is compared by sign only.

.. list-table::
   :header-rows: 1

   * - entry
     - deck
     - Liberty (ns)
     - deck (ns)
     - TE_B when the delay ends (V)
   * - disable cell_fall, slow, 0.0186 ns
     - held, current to a tenth
     - 0.022
     - 0.022
     - 1.08
   * - disable cell_fall, slow, 0.0186 ns
     - pulled, Z down by 10 % of VDD
     - 0.022
     - 0.078
     - 1.08
   * - disable cell_fall, slow, 2.5074 ns
     - held, current to a tenth
     - -0.331
     - -0.331
     - 0.454
   * - disable cell_fall, slow, 2.5074 ns
     - pulled, Z down by 10 % of VDD
     - -0.331
     - -0.453
     - 0.423
   * - enable cell_rise, typ, 2.5074 ns, 1 fF
     - Z parked at 0 by a switch, 50 % to 50 %
     - -0.257
     - -0.257
     - 0.674

The fall energy of an inverting stage can be negative at the middle grid point, because the rising input returns charge to VDD through the PMOS gate capacitance. The rise and fall energies of a pin together are what the supplies give over a whole cycle.

One ngspice process runs one side state of one arc at one corner and sweeps its grid points in a ``.control`` loop, in its own folder under ``build/characterize/``, with ``num_threads=1``. ``-j`` sets how many run at once (the number of cores by default), and a line is printed as each finishes. Each half of an arc's run lasts 1 ns plus 15 kOhm times the load after the input edge. Where the output has not settled within 1 % of its rail by then, the point runs again with four times that settle time, at most three times, which culvert_mux2p_1's rising arcs need in the cold. A failed measure, an output that has still not settled, or a missing grid point stops the run with the cell, the arc and the corner, and no Liberty is written.

Cells without logic
~~~~~~~~~~~~~~~~~~~

culvert_tap, culvert_fill_1 and culvert_fill_4 are in the Liberty with their area and leakage. Each has a bench of its own (``benches/tap_leakage.sp`` and the two fill benches) that stands in for the logic and arcs checks.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - tap_leakage, fill_1_leakage, fill_4_leakage
     - magnitude of the current between VDD and VSS of the cell alone, at 125 C on both CI corners
     - at most 1 pA

Three-state off current
~~~~~~~~~~~~~~~~~~~~~~~

``benches/ebufn4_highz.sp`` (bench ``highz``) holds culvert_ebufn_4 with TE_B high, once for each of A = 0 and 1 with Z held at VSS and at VDD, and prints ``z_off_na``, the largest magnitude of the current through Z. ``benches/einvn8_highz.sp`` (bench ``einvn8_highz``) does the same for culvert_einvn_8. ``tests/glue/test_highz_current.py`` takes the same currents from the other ports' sources of each cell, connected in the port order of its extracted netlist, and compares them state by state.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ebufn4_highz (locked)
     - z_off_na at 125 C on both CI corners
     - at most 50 nA
   * - einvn8_highz
     - z_off_na at 125 C on both CI corners
     - at most 50 nA

At ff, 1.32 V and 125 C, where make temps will run both rows, culvert_ebufn_4 and culvert_einvn_8 fail the 50 nA limit.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - run by
   * - typ_1p20V_27C
     - tt
     - 1.20 V
     - 27 C
     - CI (locked limits)
   * - slow_1p08V_m40C
     - ss
     - 1.08 V
     - -40 C
     - CI (locked limits)
   * - slow_1p08V_125C, slow_1p08V_150C, fast_1p32V_m40C
     - ss, ss, ff
     - 1.08, 1.08, 1.32 V
     - 125, 150, -40 C
     - ``make temps``, not built yet

The characteriser reads every corner of the configuration it is given and of the files it includes (``test_config``), so a configuration that adds the other three corners gets their Liberty too. ``make temps`` and ``signoff/culvert_temps.toml`` are not written yet.
