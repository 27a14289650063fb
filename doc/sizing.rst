Driver sizing
=============

The final pair of adbank_out_std is sized near its DC class, 30 um of hv NMOS and 70 um of hv PMOS, and its edges are set by the taper in front of it. Each final gate has its own two-stage taper on the wide pair. Break-before-make comes from slow turn-on stages, so the final PMOS is off before the final NMOS conducts and the other way round, while both turn-offs stay faster than both turn-ons. The first stage of each taper uses long devices, because its edges draw current from IOVSS within a nanosecond of the input edge and the analog ground reads the slope of that current. The pull-up taper was sized a second time with the supply slices in the loop, because their decoupling hands part of each rising edge's load current to the IOVSS lead.

Chosen sizes
------------

Every device is sg13_hv_nmos or sg13_hv_pmos with one finger. The level shifters, the keeper and the final pair are unchanged.

.. csv-table::
   :header: "Device", "Drives", "Edge it sets", "First cut (W/L, um)", "Chosen (W/L, um)"

   "XMN_pu1", "pu1", "pu1 falling", "1 / 0.45", "0.5 / 1"
   "XMP_pu1", "pu1", "pu1 rising", "2 / 0.4", "0.5 / 1"
   "XMN_pu2", "gp", "final PMOS turn-on", "1 / 0.45", "0.5 / 0.45"
   "XMP_pu2", "gp", "final PMOS turn-off", "4 / 0.4", "4 / 0.4"
   "XMN_pd1", "pd1", "pd1 falling", "1 / 0.45", "0.5 / 1"
   "XMP_pd1", "pd1", "pd1 rising", "2 / 0.4", "1 / 1"
   "XMN_pd2", "gn", "final NMOS turn-off", "2 / 0.45", "1 / 0.45"
   "XMP_pd2", "gn", "final NMOS turn-on", "2 / 0.4", "1 / 1"

The schematic (``cells/adbank_out_std.spice``) and the layout generator (``adbank/driver.py``) carry these sizes, and adbank_tri_std shares them. XMP_pu1 was 1 / 1 um after the bare-pair sizing below and became 0.5 / 1 um when the pull-up taper was sized against the analog ground with the supply slices in the loop.

Analog ground with the supply slices in the loop
------------------------------------------------

The pair bench of the Drivers per supply pair page feeds eight extracted adbank_out_std through one extracted adbank_dvdd and adbank_dvss, whose decoupling (29.4 and 32.1 pF) sits between IOVDD and IOVSS, with 5 nH and 0.1 ohm in each supply lead. PAD0 is quiet and the other seven switch. With the taper of the bare-pair sizing, the analog ground read -11.77 mV with PAD0 held low and -12.55 mV with PAD0 held high at tt, past the 10 mV budget. Both peaks came in the rising window, 1.8 ns after the input edge and before PAD crossed half its swing, at the onset of the final PMOS current. The decoupling carries part of that current, and its IOVSS plate draws the same current through the IOVSS lead, so the analog ground follows the curvature of the pull-up current as the final PMOS turns on.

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

The figures below come from ``make sizing`` on the schematic in ``cells/adbank_out_std.spice`` with the chosen sizes.

.. csv-table::
   :header: "Figure", "tt", "ss", "Budget"

   "quiet_spike_v (V)", 0.263, 0.105, "at most 0.40"
   "quiet_spike_high_v (V)", 0.266, 0.115, "at most 0.40"
   "analog_ground_mv, PAD0 low", 4.89, 2.12, "at most 10"
   "analog_ground_mv, PAD0 high", 11.92, 4.32, "at most 10"
   "tplh_ns", 3.18, 4.93, "6.0 at tt, 10.0 at every corner"
   "tphl_ns", 3.26, 5.05, "6.0 at tt, 10.0 at every corner"
   "iovss_bounce_v", 0.285, 0.131, "reported"
   "iovdd_droop_v", 0.388, 0.182, "reported"
   "PAD fall time, 10 % to 90 % (ns)", 2.48, 3.59, "reported"

With the first cut the same bench gave a quiet spike of 0.44 V and an analog ground of 30 mV at tt with PAD0 held low, both in the falling window, and 2.23 ns and 2.10 ns of delay.

The second half of ``make sizing`` runs the same deck on the extracted netlist (``build/extracted/adbank_out_std.spice``, RC parasitics).

.. csv-table::
   :header: "Figure, extracted", "tt", "ss", "Budget"

   "quiet_spike_v (V)", 0.246, 0.098, "at most 0.40"
   "quiet_spike_high_v (V)", 0.287, 0.126, "at most 0.40"
   "analog_ground_mv, PAD0 low", 4.50, 1.71, "at most 10"
   "analog_ground_mv, PAD0 high", 6.25, 1.70, "at most 10"
   "tplh_ns", 3.81, 7.73, "6.0 at tt, 10.0 at every corner"
   "tphl_ns", 4.55, 8.45, "6.0 at tt, 10.0 at every corner"
   "iovss_bounce_v", 0.281, 0.115, "reported"
   "iovdd_droop_v", 0.483, 0.221, "reported"

The delays on the extracted netlist are longer than on the schematic, mostly because the level-shifter nodes carry about 30 fF of wiring each.

Analog ground with PAD0 held high on the bare pair
--------------------------------------------------

With PAD0 held high the schematic reads 11.9 mV at tt on the bare pair, above the 10 mV budget, in the rising window about 1.1 ns after the input edge. The waveform shows IOVSS ringing at about 4.5 GHz, which is the 5 nH lead against the few hundred femtofarads that are left on IOVSS when no quiet output ties it to its load. Neither the slower XMP_pu1 (11.8 mV before it) nor a slower final PMOS turn-on changes this: with XMN_pu2 at 0.4 / 1 um the figure was still 10.8 mV while tplh grew to 4.2 ns. On the extracted netlist, whose IOVSS carries about 200 fF of wiring and the junctions of every device on it, it reads 6.3 mV. A bank always has supply slices, so the budget is judged with them in the loop, as above, and on the bank's own bench with four quiet-state and input-level runs. Until the bank is built the analog_ground rows stay in ``signoff/pending``.

Second look
-----------

Each bare-pair figure is compared in the same run with a value computed another way.

.. csv-table::
   :header: "Figure", "Corner", "Bench", "Second look", "Basis"

   "analog_ground_mv, PAD0 low", tt, 4.89, 4.73, "5 ps (L/R of the analog ground) times the largest IOVSS slope"
   "analog_ground_mv, PAD0 high", tt, 11.92, 11.65, "the same"
   "analog_ground_mv, PAD0 low", ss, 2.12, 1.99, "the same"
   "analog_ground_mv, PAD0 high", ss, 4.32, 4.13, "the same"
   "quiet_spike_v", tt, 0.263, 0.302, "IOVSS from the lead current, 5 nH times its slope plus 0.1 ohm times the current, falling window"
   "quiet_spike_v", ss, 0.105, 0.131, "the same"

The analog ground agrees with the slope estimate within 7 %. The quiet spike reads 13 % (tt) and 20 % (ss) below the rail computed from the lead current, because PAD0 follows IOVSS through its NMOS and its 10 pF load filters the fastest part. Either comparison would show a factor of 2. The two windows of the held-high run differ by a factor of 21 at tt (0.266 V rising, 0.012 V falling), so a spike taken from the wrong window would show too.

Equation (3) of the report (section 3.4) gives 5 nH times 7 times 4 times 10 pF times 3.3 V over the square of the edge time. With the simulated fall time of 2.48 ns at tt it predicts 0.75 V, and with that time taken as 80 % of the full edge it predicts 0.48 V. The triangle current that the equation assumes rises faster than the slewed gates let it, so the equation overstates the bounce of this driver by about two times and is not used to judge it.

A copy of the deck with the time step halved to 5 ps moved analog_ground_mv at tt by less than 0.3 % in both quiet states with the bare-pair sizes, so 10 ps is fine enough for this bench.

The stand-in driver of ``tests/cases/stub_out_std.spice`` tests the deck itself. The tests in ``tests/test_bench.py`` run it with switched resistors whose windows and quiet states order the other way round, and check that each figure takes the larger window and the worse state in both orders.
