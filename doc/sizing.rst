Driver sizing
=============

The final pair of adbank_out_std is sized near its DC class, 30 um of hv NMOS and 70 um of hv PMOS, and its edges are set by the taper in front of it. Each final gate has its own two-stage taper on the wide pair. Break-before-make comes from slow turn-on stages, so the final PMOS is off before the final NMOS conducts and the other way round, while both turn-offs stay faster than both turn-ons. The first stage of each taper uses long devices, because its edges draw current from IOVSS within a nanosecond of the input edge and the analog ground reads the slope of that current. The pull-up taper was sized a second time with the supply slices in the loop, because their decoupling hands part of each rising edge's load current to the IOVSS lead. Both tapers were then slowed so that one pair of supply slices serves twelve drivers, paid for by the delay that the reordered shifter risers gave back.

Chosen sizes
------------

Every device is sg13_hv_nmos or sg13_hv_pmos with one finger. The level shifters, the keeper and the final pair are unchanged.

.. csv-table::
   :header: "Device", "Drives", "Edge it sets", "First cut (W/L, um)", "Chosen (W/L, um)"

   "XMN_pu1", "pu1", "pu1 falling", "1 / 0.45", "0.5 / 1"
   "XMP_pu1", "pu1", "pu1 rising", "2 / 0.4", "0.5 / 1"
   "XMN_pu2", "gp", "final PMOS turn-on", "1 / 0.45", "0.5 / 0.9"
   "XMP_pu2", "gp", "final PMOS turn-off", "4 / 0.4", "4 / 0.4"
   "XMN_pd1", "pd1", "pd1 falling", "1 / 0.45", "0.5 / 1"
   "XMP_pd1", "pd1", "pd1 rising", "2 / 0.4", "1 / 1"
   "XMN_pd2", "gn", "final NMOS turn-off", "2 / 0.45", "1 / 0.45"
   "XMP_pd2", "gn", "final NMOS turn-on", "2 / 0.4", "0.6 / 1"

The schematic (``cells/adbank_out_std.spice``) and the layout generator (``adbank/driver.py``) carry these sizes, and adbank_tri_std shares them. XMP_pu1 went from 1 / 1 um to 0.5 / 1 um when the pull-up taper was sized against the analog ground with the supply slices in the loop. XMN_pu2 went from 0.5 / 0.45 um to 0.5 / 0.9 um and XMP_pd2 from 1 / 1 um to 0.6 / 1 um for twelve drivers a pair.

Shifter risers and tracks
-------------------------

The four level-shifter nets run from the isolated region down to the latch PMOS on the wide pair as Metal4 risers, and along the Metal3 channel of each region. When A rises, ul and dl fall while uh and dh rise. Capacitance between nets that move the other way counts about twice, and it is charged by the shifter latches, the weakest devices of the driver, so the risers and tracks are ordered by the sense in which each net moves.

.. csv-table::
   :header: "Place", "Order, first cut", "Order now"

   "risers, x (um)", "ul 47, uh 48, dl 49, dh 50, with VDD at 46", "ul 43, dl 44, VDD 46, uh 48, dh 49"
   "wide-pair channel, from the bottom", "gn, gp, pd1, pu1, dh, dl, uh, ul, keep, IOVSS, VDD", "gn, gp, dl, ul, keep, IOVSS, uh, dh, pd1, pu1, VDD"
   "isolated channel of adbank_out_std", "dh, dl, uh, ul, ab, an, A", "dh, uh, ab, A, two free tracks, an, ul, dl"
   "isolated channel of adbank_tri_std", "dh, dl, uh, ul, ub, un, db, dn, nand_mid, nor_mid, enb, EN, A", "dh, uh, ub, db, A, nand_mid, nor_mid, enb, EN, un, dn, ul, dl"

The falling pair (ul, dl) and the rising pair (uh, dh) are split by the quiet nets keep and IOVSS in the wide-pair channel, by VDD and 4 um between the risers, and by 3.6 um between the tracks of the isolated channel of adbank_out_std. In adbank_tri_std an EN edge flips one latch only, and the nets that EN holds still lie between the two groups.

``python -m adbank.coupling`` reads the extracted netlist and sums, for each shifter net, the capacitance to every net that moves the other way at an input edge. For adbank_tri_std it takes the worst of three edges: A with EN high, and EN with A high and with A low. ``make`` runs it after extraction, and it fails above 4 fF.

.. csv-table::
   :header: "Cell", "Net", "First cut (fF)", "Now (fF)"

   "adbank_out_std", "ul", "14.88", "2.96"
   "adbank_out_std", "uh", "24.09", "1.71"
   "adbank_out_std", "dl", "23.76", "1.94"
   "adbank_out_std", "dh", "13.05", "2.04"
   "adbank_tri_std", "ul", "15.45", "2.97"
   "adbank_tri_std", "uh", "22.92", "1.52"
   "adbank_tri_std", "dl", "22.59", "2.11"
   "adbank_tri_std", "dh", "12.47", "2.05"

The largest single capacitance before the change was 12.5 fF between ul and uh. With the tapers of the first release, ``signoff sim`` of ``benches/drive_std.sp`` on the extracted adbank_out_std read tPLH / tPHL of 3.17 / 3.66 ns at tt and 5.45 / 6.08 ns at ss with the new order, against 3.63 / 4.39 ns and 7.60 / 8.34 ns in the sign-off run on commit 2dac212 with the first one.

Tapers for twelve drivers a pair
--------------------------------

With the risers reordered and the tapers of the first release, the pair bench (see Drivers per supply pair) failed at twelve drivers in both quiet states: the held-low spike in the falling window, at the end of the pull-down edge, and the held-high spike in the rising window, where the on-chip IOVDD overshoots at the end of the pull-up edge. Both final turn-ons were therefore slowed. The pull-down turn-on is slowed by narrowing XMP_pd2 and never by lengthening it, because its gate is pd1, which also turns the final NMOS off, and a longer device loads pd1 and delays that turn-off. The pull-up turn-on is slowed by lengthening XMN_pu2, whose gate pu1 drives nothing that turns a final device off.

Each trial below sets XMP_pd2 and XMN_pu2 in a copy of the extracted netlist of adbank_out_std, keeping the wiring and scaling the drain and source junctions with the width, and runs:

- the pair bench with 8, 12 and 13 drivers in both quiet states at tt, with the step of the Drivers per supply pair page;
- ``benches/drive_std.sp`` at tt and ss for the delays at 2 SL;
- ``benches/crossing.sp`` at tt and at ff (1.32 V, 3.60 V, -40 C, bcs resistors and capacitors).

The crossing at an A edge is the time from the final device that turns off to the one that turns on, each taken where its gate drive passes 0.6 V, about the threshold of both hv devices at 100 nA per square. A positive crossing is a gap between the two and a negative one an overlap. The last column sets the slower of the two turn-offs beside the faster of the two turn-ons, each 10 % to 90 % of IOVDD on the final gate.

.. include:: sizing_trials.rst

``doc/sizing_trials.rst`` is written by ``make sizing`` (``python -m adbank.sizing build/doc``), and the trial sizes are listed in ``adbank/sizing.py``. The committed page comes from a run on a work tree with uncommitted changes and from GDS written with time stamps, so its GDS hashes can't be rebuilt. Since that run the layout generators have changed only in how they write GDS, and the page of ``make pairs`` gives the GDS hashes of commit 95e0bd6. The trials have not been run again. The last trial was chosen and drawn, and ``make pairs`` confirms it on the drawn and extracted cell: 12 drivers at tt, limited by the held-high spike at 13 drivers (0.392 V at 12, 0.416 V at 13), 3.16 mV of analog ground with eight drivers, and at ss 0.130 V and 0.151 V with twelve. In ``signoff sim`` of the drawn cell, drive_std reads 3.85 / 4.38 ns at tt and 6.66 / 7.29 ns at ss, and tristate_std 3.84 / 4.43 ns and 6.62 / 7.36 ns, within the sizing targets of 4.5 ns at tt and 7.5 ns at ss.

Narrowing XMP_pd2 to 0.6 um takes the held-low spike at twelve drivers from 0.441 V to 0.363 V and costs about 0.7 ns of tPHL at tt and 1.2 ns at ss. Lengthening XMP_pd2 to 1.5 um gives less relief (0.371 V), a larger analog ground, and moves the crossing at A rise from -63 to -122 ps at tt, where the narrower device gives -21 ps. XMN_pu2 at 0.8 um leaves the held-high spike at twelve drivers just past 0.40 V, and 0.9 um takes it to 0.392 V for about 0.7 ns of tPLH at tt. With the chosen sizes the final devices overlap by 34 ps at A fall at ff, against 90 ps with the first release, and leave a gap at every other edge and corner.

The trial page was written from the work tree of this change before it was committed, which its commit line marks. Its GDS hashes name the layouts that were extracted for it.

Analog ground with the supply slices in the loop
------------------------------------------------

This sizing was made before the risers were reordered, with the step of that time (20 ps), and its figures are those of that layout. The pair bench of the Drivers per supply pair page feeds eight extracted adbank_out_std through one extracted adbank_dvdd and adbank_dvss, whose decoupling (29.4 and 32.1 pF) sits between IOVDD and IOVSS, with 5 nH and 0.1 ohm in each supply lead. PAD0 is quiet and the other seven switch. With the taper of the bare-pair sizing, the analog ground read -11.77 mV with PAD0 held low and -12.55 mV with PAD0 held high at tt, past the 10 mV budget. Both peaks came in the rising window, 1.8 ns after the input edge and before PAD crossed half its swing, at the onset of the final PMOS current. The decoupling carries part of that current, and its IOVSS plate draws the same current through the IOVSS lead, so the analog ground follows the curvature of the pull-up current as the final PMOS turns on.

In that bench each slice meets the rails at the node of its supply port, so the pad to rail resistance inside the supply slices (10.2 and 55.1 mohm by their count of squares and cuts) is left out, against 0.1 ohm in each lead.

The cure is a gentler start of the final PMOS turn-on. Each trial below changed one device in a copy of the extracted netlist of adbank_out_std, keeping its wiring (the width or length and the junction areas and perimeters of that device), and ran the pair bench with eight drivers at tt with a 10 ps step. The chosen size was then drawn, extracted and run again at the bench's own 20 ps step.

.. csv-table::
   :header: "Pull-up taper", "Netlist", "Analog ground, PAD0 low (mV)", "Analog ground, PAD0 high (mV)", "Quiet spike, low and high (V)", "tplh_ns at tt"

   "XMP_pu1 1 / 1, XMN_pu2 0.5 / 0.45 (bare-pair sizing)", "extracted", "-11.77, rising", "-12.55, rising", "0.308, 0.307", "3.52"
   "XMN_pu2 0.5 / 0.7", "copy with one device changed", "-6.39, rising", "-6.87, rising", "0.308, 0.289", "3.87"
   "XMN_pu2 0.5 / 1", "copy with one device changed", "+5.55, falling", "+6.16, falling", "0.308, 0.270", "4.22"
   "XMP_pu1 0.5 / 1", "copy with one device changed", "-5.01, rising", "-5.55, rising", "0.308, 0.307", "3.80"
   "XMP_pu1 0.5 / 1 (chosen)", "drawn and extracted, 20 ps", "-5.01, rising", "-5.56, rising", "0.308, 0.307", "3.80"

A longer XMN_pu2 slows the fall of the final PMOS gate throughout, so it costs delay in proportion. Halving XMP_pu1 slows only the rise of pu1, so XMN_pu2 comes on gradually and the final PMOS gate starts its fall gently, which rounds the onset of the pull-up current for 0.28 ns of tplh at tt. With it, the falling window reads +4.8 and +5.3 mV, about as much as the rising window, so a slower pull-up would buy nothing more. The pull-down side is unchanged, because no run shows it past the analog ground budget.

The cost falls on tPLH alone. In the sign-off run of ``.ci/run`` on commit 2dac212, ``benches/drive_std.sp`` on the extracted netlist gives tplh_ns of 3.63 ns at tt and 7.60 ns at ss, against 3.34 and 7.09 ns before, within the 6.0 and 10.0 ns rows, and tphl_ns stays at 4.39 and 8.34 ns. The tristate_std bench moves alike, to 3.62 and 7.53 ns for tPLH.

Bare-pair bench
---------------

``benches/bounce_sizing.sp`` places eight copies of the cell on one lead pair with no supply slices and no decoupling. Seven switch together on a 1.2 V input edge of 100 ps, rising at 10 ns and falling at 70 ns, and the eighth (PAD0) is quiet. Every PAD carries the rated load of 2 SL (10 pF to board ground). The first sizing of both tapers was made with it.

.. csv-table::
   :header: "Element", "Value"

   "IOVDD lead and IOVSS lead", "5 nH and 0.1 ohm each, shared by all eight copies"
   "VDD and VSS", "ideal"
   "analog ground", "1 kohm to the on-chip IOVSS, 5 nH and 0.1 ohm to board ground"
   "decoupling between IOVDD and IOVSS", "none"
   "time step", "10 ps, fixed"

The deck runs twice in one ngspice process, with PAD0 held low and then held high. quiet_spike_v is the largest excursion of PAD0 held low, quiet_spike_high_v that of PAD0 held high from its settled level, each over both windows. analog_ground_mv is the largest excursion of the analog ground node over both windows and both quiet states. The delays are those of one switching output with PAD0 held low.

Run ``make sizing`` to repeat the run. It calls ``python -m adbank.bench benches/bounce_sizing.sp adbank_out_std --schematic`` and then the same on the extracted netlist, and prints every figure for each corner.

Results
-------

The figures below come from the bounce sizing bench of ``make sizing`` on the schematic in ``cells/adbank_out_std.spice`` with the chosen sizes.

.. csv-table::
   :header: "Figure", "tt", "ss", "Budget"

   "quiet_spike_v (V)", 0.228, 0.088, "at most 0.40"
   "quiet_spike_high_v (V)", 0.189, 0.076, "at most 0.40"
   "analog_ground_mv, PAD0 low", 4.56, 2.01, "at most 10"
   "analog_ground_mv, PAD0 high", 10.32, 4.01, "at most 10"
   "tplh_ns", 3.92, 6.28, "6.0 at tt, 10.0 at every corner"
   "tphl_ns", 3.88, 6.09, "6.0 at tt, 10.0 at every corner"
   "iovss_bounce_v", 0.187, 0.082, "reported"
   "iovdd_droop_v", 0.326, 0.138, "reported"
   "PAD fall time, 10 % to 90 % (ns)", 2.84, 4.18, "reported"

With the first cut the same bench gave a quiet spike of 0.44 V and an analog ground of 30 mV at tt with PAD0 held low, both in the falling window, and 2.23 ns and 2.10 ns of delay.

The second half of ``make sizing`` runs the same deck on the extracted netlist (``build/extracted/adbank_out_std.spice``, RC parasitics).

.. csv-table::
   :header: "Figure, extracted", "tt", "ss", "Budget"

   "quiet_spike_v (V)", 0.211, 0.081, "at most 0.40"
   "quiet_spike_high_v (V)", 0.215, 0.087, "at most 0.40"
   "analog_ground_mv, PAD0 low", 3.35, 1.17, "at most 10"
   "analog_ground_mv, PAD0 high", 3.11, 1.19, "at most 10"
   "tplh_ns", 4.01, 6.77, "6.0 at tt, 10.0 at every corner"
   "tphl_ns", 4.53, 7.40, "6.0 at tt, 10.0 at every corner"
   "iovss_bounce_v", 0.164, 0.070, "reported"
   "iovdd_droop_v", 0.284, 0.119, "reported"

The delays on the extracted netlist are longer than on the schematic because of the wiring on the taper and shifter nets. With the first riser order the level-shifter nets carried 11 to 12.5 fF to each other, and the extracted cell read 3.81 / 4.55 ns at tt and 7.73 / 8.45 ns at ss on this bench with the tapers of the first release.

Analog ground with PAD0 held high on the bare pair
--------------------------------------------------

With PAD0 held high the schematic reads 10.3 mV at tt on the bare pair, above the 10 mV budget, in the rising window. With the tapers of the first release it read 11.9 mV, about 1.1 ns after the input edge. The waveform shows IOVSS ringing at about 4.5 GHz, which is the 5 nH lead against the few hundred femtofarads that are left on IOVSS when no quiet output ties it to its load. Neither the slower XMP_pu1 (11.8 mV before it) nor a slower final PMOS turn-on changes this: with XMN_pu2 at 0.4 / 1 um the figure was still 10.8 mV while tplh grew to 4.2 ns. On the extracted netlist, whose IOVSS carries about 200 fF of wiring and the junctions of every device on it, it reads 3.1 mV. A bank always has supply slices, so the budget is judged with them in the loop, as above, and on the bank's own bench with four quiet-state and input-level runs. Until the bank is built the analog_ground rows stay in ``signoff/pending``.

Second look
-----------

Each bare-pair figure is compared in the same run with a value computed another way.

.. csv-table::
   :header: "Figure", "Corner", "Bench", "Second look", "Basis"

   "analog_ground_mv, PAD0 low", tt, 4.56, 4.20, "5 ps (L/R of the analog ground) times the largest IOVSS slope"
   "analog_ground_mv, PAD0 high", tt, 10.32, 10.01, "the same"
   "analog_ground_mv, PAD0 low", ss, 2.01, 1.89, "the same"
   "analog_ground_mv, PAD0 high", ss, 4.01, 3.83, "the same"
   "quiet_spike_v", tt, 0.228, 0.261, "IOVSS from the lead current, 5 nH times its slope plus 0.1 ohm times the current, falling window"
   "quiet_spike_v", ss, 0.088, 0.106, "the same"

The analog ground agrees with the slope estimate within 9 %. The quiet spike reads 13 % (tt) and 17 % (ss) below the rail computed from the lead current, because PAD0 follows IOVSS through its NMOS and its 10 pF load filters the fastest part. Either comparison would show a factor of 2. The two windows of the held-high run differ by a factor of 16 at tt (0.189 V rising, 0.012 V falling), so a spike taken from the wrong window would show too.

Equation (3) of the report (section 3.4) gives 5 nH times 7 times 4 times 10 pF times 3.3 V over the square of the edge time. With the simulated fall time of 2.84 ns at tt it predicts 0.57 V, and with that time taken as 80 % of the full edge it predicts 0.37 V. The triangle current that the equation assumes rises faster than the slewed gates let it, so the equation overstates the bounce of this driver by 1.6 to 2.5 times and is not used to judge it.

A copy of the deck with the time step halved to 5 ps moved analog_ground_mv at tt by less than 0.3 % in both quiet states with the bare-pair sizes of the first release, so 10 ps is fine enough for this bench. That check was not repeated with the chosen sizes.

The stand-in driver of ``tests/cases/stub_out_std.spice`` tests the deck itself. The tests in ``tests/test_bench.py`` run it with switched resistors whose windows and quiet states order the other way round, and check that each figure takes the larger window and the worse state in both orders.
