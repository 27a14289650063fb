Driver sizing
=============

The final pair of adbank_out_std is sized near its DC class, 30 um of hv NMOS and 70 um of hv PMOS, and its edges are set by the taper in front of it. Each final gate has its own two-stage taper on the wide pair. Break-before-make comes from slow turn-on stages, so the final PMOS is off before the final NMOS conducts and the other way round, while both turn-offs stay faster than both turn-ons. The first stage of each taper uses long devices, because its edges draw current from IOVSS within a nanosecond of the input edge and the analog ground reads the slope of that current.

Chosen sizes
------------

Every device is sg13_hv_nmos or sg13_hv_pmos with one finger. The level shifters, the keeper and the final pair are unchanged.

.. csv-table::
   :header: "Device", "Drives", "Edge it sets", "Before (W/L, um)", "Chosen (W/L, um)"

   "XMN_pu1", "pu1", "pu1 falling", "1 / 0.45", "0.5 / 1"
   "XMP_pu1", "pu1", "pu1 rising", "2 / 0.4", "1 / 1"
   "XMN_pu2", "gp", "final PMOS turn-on", "1 / 0.45", "0.5 / 0.45"
   "XMP_pu2", "gp", "final PMOS turn-off", "4 / 0.4", "4 / 0.4"
   "XMN_pd1", "pd1", "pd1 falling", "1 / 0.45", "0.5 / 1"
   "XMP_pd1", "pd1", "pd1 rising", "2 / 0.4", "1 / 1"
   "XMN_pd2", "gn", "final NMOS turn-off", "2 / 0.45", "1 / 0.45"
   "XMP_pd2", "gn", "final NMOS turn-on", "2 / 0.4", "1 / 1"

The schematic (``cells/adbank_out_std.spice``) and the layout generator (``adbank/driver.py``) carry these sizes.

Bounce bench
------------

``benches/bounce_sizing.sp`` places eight copies of the cell on one lead pair. Seven switch together on a 1.2 V input edge of 100 ps, rising at 10 ns and falling at 70 ns, and the eighth (PAD0) is quiet. Every PAD carries the rated load of 2 SL (10 pF to board ground).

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
   "analog_ground_mv, PAD0 low", 4.44, 2.23, "at most 10"
   "analog_ground_mv, PAD0 high", 11.80, 4.32, "at most 10"
   "tplh_ns", 2.97, 4.59, "6.0 at tt, 10.0 at every corner"
   "tphl_ns", 3.26, 5.05, "6.0 at tt, 10.0 at every corner"
   "iovss_bounce_v", 0.287, 0.130, "reported"
   "iovdd_droop_v", 0.390, 0.184, "reported"
   "PAD fall time, 10 % to 90 % (ns)", 2.48, 3.59, "reported"

The second half of ``make sizing`` runs the same deck on the extracted netlist (``build/extracted/adbank_out_std.spice``, RC parasitics).

.. csv-table::
   :header: "Figure, extracted", "tt", "ss", "Budget"

   "quiet_spike_v (V)", 0.246, 0.098, "at most 0.40"
   "quiet_spike_high_v (V)", 0.288, 0.126, "at most 0.40"
   "analog_ground_mv, PAD0 low", 5.11, 1.67, "at most 10"
   "analog_ground_mv, PAD0 high", 7.34, 1.46, "at most 10"
   "tplh_ns", 3.52, 7.22, "6.0 at tt, 10.0 at every corner"
   "tphl_ns", 4.55, 8.45, "6.0 at tt, 10.0 at every corner"
   "iovss_bounce_v", 0.283, 0.115, "reported"
   "iovdd_droop_v", 0.484, 0.229, "reported"

With the sizes before this change the same bench gave a quiet spike of 0.44 V and an analog ground of 30 mV at tt with PAD0 held low, both in the falling window, and 2.23 ns and 2.10 ns of delay.

The delays on the extracted netlist are longer than on the schematic, mostly because the level-shifter nodes carry about 30 fF of wiring each. signoff's run of ``benches/drive_std.sp`` on the extracted netlist gives 3.34 ns and 4.38 ns at tt and 7.09 ns and 8.33 ns at ss for tplh and tphl, within the drive_std rows.

Analog ground with PAD0 held high
---------------------------------

With PAD0 held high the analog ground reads 11.8 mV at tt, above the 10 mV budget, in the rising window about 1.1 ns after the input edge. The waveform shows IOVSS ringing at about 4.5 GHz, which is the 5 nH lead against the few hundred femtofarads that are left on IOVSS when no quiet output ties it to its load. Slowing the final PMOS turn-on further did not help: with XMN_pu2 at 0.4 / 1 um the figure was still 10.8 mV while tplh grew to 4.2 ns. In a copy of the deck with 5 pF and 2 ohm added between IOVDD and IOVSS the figure fell to 8.6 mV at tt, and on the extracted netlist, whose IOVSS carries about 200 fF of wiring and the junctions of every device on it, it reads 7.3 mV. The bank's supply slices add decoupling, and the budget is judged there, on the bank's own bench with four quiet-state and input-level runs. Until then the analog_ground rows stay in ``signoff/pending``.

Second look
-----------

Each bounce figure is compared in the same run with a value computed another way.

.. csv-table::
   :header: "Figure", "Corner", "Bench", "Second look", "Basis"

   "analog_ground_mv, PAD0 low", tt, 4.44, 4.34, "5 ps (L/R of the analog ground) times the largest IOVSS slope"
   "analog_ground_mv, PAD0 high", tt, 11.80, 11.41, "the same"
   "analog_ground_mv, PAD0 low", ss, 2.23, 2.12, "the same"
   "analog_ground_mv, PAD0 high", ss, 4.32, 4.15, "the same"
   "quiet_spike_v", tt, 0.263, 0.302, "IOVSS from the lead current, 5 nH times its slope plus 0.1 ohm times the current, falling window"
   "quiet_spike_v", ss, 0.105, 0.130, "the same"

The analog ground agrees with the slope estimate within 5 %. The quiet spike reads 13 % (tt) and 19 % (ss) below the rail computed from the lead current, because PAD0 follows IOVSS through its NMOS and its 10 pF load filters the fastest part. Either comparison would show a factor of 2, and the rising window gives a quiet spike of only 12 mV at tt, so a spike taken from the wrong window would show too.

Equation (3) of the report (section 3.4) gives 5 nH times 7 times 4 times 10 pF times 3.3 V over the square of the edge time. With the simulated fall time of 2.48 ns at tt it predicts 0.75 V, and with that time taken as 80 % of the full edge it predicts 0.48 V. The triangle current that the equation assumes rises faster than the slewed gates let it, so the equation overstates the bounce of this driver by about two times and is not used to judge it.

A copy of the deck with the time step halved to 5 ps moved analog_ground_mv at tt by less than 0.3 % in both quiet states, so 10 ps is fine enough for this bench.

The stand-in driver of ``tests/cases/stub_out_std.spice`` tests the deck itself. The tests in ``tests/test_bench.py`` run it with switched resistors whose windows and quiet states order the other way round, and check that each figure takes the larger window and the worse state in both orders.
