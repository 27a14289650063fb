Design review
=============

Every adbank slice keeps two grounds apart. IOVSS alone taps the substrate and serves the final drivers and the 3.3 V stages, while the core-side devices and the level-shifter NMOS sit in an nBuLay-isolated p-well on VSS. With IOVDD up, a VDD-absent keeper on the wide pair holds both final devices off until the core supply is present. The library is proved in a bank of eight outputs, one input and two supply pairs, which is simulated after extraction with 5 nH in every supply lead to measure the noise that switching drivers put on a quiet output and on a separate analog ground.

The plan went through a design review before design work started. This page lists its findings, the fix the plan now carries for each, and the test that covers it in this project.

Current state
-------------

adbank_out_std, adbank_tri_std, adbank_in, adbank_dvss, adbank_dvdd, adbank_vss and adbank_vdd are built, and adbank_bank abuts thirteen of them. adbank_out_std passes signoff's drc, lvs, pex, lef, original, logic, liberty and arcs checks at tt and ss, and its Liberty comes from ``adbank.characterise`` on the netlist that ``signoff extract`` writes. adbank_tri_std passes the same checks and shares every part but its core-side logic. The taper of both was sized against the bounce budgets, first on a bare lead pair, then with the supply slices in the loop, and last for twelve drivers a pair once the shifter risers were ordered by the sense of their nets (see Driver sizing), and adbank_out_std meets the drive_std rows at both corners. Every shifter net of both drivers carries at most 4 fF to the nets that switch the other way, by ``python -m adbank.coupling``, which ``make`` runs. One pair of driver supply slices serves 12 of either driver at the rated load within both noise budgets at tt (see Drivers per supply pair). Its lvs shows IOVSS and VSS as two nets, which confirms that the isolated p-well stays apart from the substrate in extraction. Its power bench meets the power_out_std rows at both corners. adbank_dvss and adbank_dvdd, the driver supply pads, and adbank_vss and adbank_vdd, the core supply pads, pass drc, lvs, pex, lef and original, and adbank_bank passes drc, lvs and logic at tt and ss (see Supply slices and the user guide's The bank). adbank_in passes drc, lvs, pex, lef, original, liberty, and logic and arcs at tt and ss, with gate-off MOS clamps in place of the first cut's antenna diodes (see Input buffer). Every built slice but adbank_vss and adbank_vdd is set beside the nearest cells of the kit's sg13g2_io library after extraction of both, on shared testbenches at tt and ss (``make kit``, page Beside the kit's I/O cells); the core supply slices are not in that comparison yet. Four faults are planted as patches under ``tests/faults/``, in five entries: the pre-driver output contact removed and the driver inner node cut, which lvs catches, the keeper device of one latch held off, which the power_out_std_pad and power_tri_std_pad rows catch, and EN and A swapped in adbank_tri_std's subcircuit line, which lvs's port order catches.

A test marked pending below belongs to a part that is not built yet. You can find its row with the reason in ``signoff/pending``.

Findings of the plan's review
-----------------------------

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Covering test and status"
   :widths: 4, 30, 8, 30, 28

   1, "With the pull-down path on NOR(A, EN), an enabled driver floats PAD for A low and a disabled one pulls PAD low.", high, "NOR(A, EN inverted) drives the pull-down path, so a disabled driver holds both final gates off.", "signoff logic on adbank_tri_std passes at tt and ss over every EN and A vector, and tristate_std_leak is met (0.0000084 uA at tt, 0.0013 uA at ss) in the sign-off run of .ci/run (see Tri-state driver)."
   2, "Output edges slow enough for a 0.40 V quiet spike could not meet a 5.0 ns delay at ss.", high, "Delay limits are 6.0 ns at tt and 10.0 ns at every corner, and the final pair is sized near its DC class.", "The drive_std rows of adbank_out_std, met at tt and ss (3.85 and 4.38 ns at tt, 6.66 and 7.29 ns at ss). The sizing bench prints the delays of the same run as its quiet spike (Driver sizing). The bank bench is pending."
   3, "A resistive standard load kept DC current in the IOVSS lead, and a fast NMOS turn-off released it as a negative spike whatever the turn-on edge.", high, "The standard load is 5 pF alone, both edges of both final gates are slewed, and the DC-sink case is a stretch row.", "Rising and falling windows of the bounce bench and the stretch row quiet_spike_dc_load. Pending with the bank."
   4, "At 100 ohm of coupling the analog ground bound first and was set by a pre-driver step that the planned fault patch could not move.", high, "The coupling is judged at 1 kohm with a 10 mV limit, every wide-pair stage is slope-limited, and the supply slices and spacer carry decoupling.", "The first taper stages of adbank_out_std use long devices, and the sizing bench compares the analog ground with 5 ps times the largest IOVSS slope of the same run (Driver sizing). With PAD0 held high and no decoupling the schematic reads 11.9 mV at tt, and with the supply slices in the loop the extracted pair bench reads 3.16 mV with eight drivers. analog_ground_mv and the two just-past faults are pending with the bank."
   5, "With PADIN held at 0 V, input_false_edges could never fail.", medium, "PADIN is held at VIL (0.8 V) and at VIH (2.0 V) instead of 0 V.", "For the cell, ``benches/input_bounce.sp`` on the extracted adbank_in: false_edges 0 at tt and ss, and 2 edges in each case held 0.1 V short of the switching point (see Input buffer). input_false_edges is pending with the bank."
   6, "adbank_out_npullup swings to only about 2.0 V at 4 mA, which signoff's rail rule for logic rejects.", medium, "Its high level is stated as 1.5 V, in the npullup_voh row and in the cell's levels.", "signoff logic on adbank_out_npullup and the npullup rows. Pending with the cell."
   7, "With VDD absent the level shifters settle by chance and can turn both final devices on.", medium, "The keeper holds both driver paths off, and the power rows limit IOVDD current to 10 uA and PAD current to 1 uA.", "benches/power_out_std.sp (rows power_out_std_*), met at tt and ss. The power benches of the other driver cells are pending."
   8, "Swapping EN and A in the tri-state subcircuit line changes neither devices nor nets, so name-based checks pass it.", medium, "Each cell states its port order as ``ports`` in its ``[[cell]]``, and the fault entry names the lvs check alone.", "tests/faults/tri_std_en_a_swapped.patch, whose [[fault]] entry names lvs:adbank_tri_std/port_order. A trial run of the patch on a copy failed that item alone, and the faults check of the sign-off run of .ci/run catches it."
   9, "Characterisation and signoff alone filled about an hour on 2 cores, and ngspice ran on several threads.", medium, "CI gets 150 core-minutes and 40 minutes of wall time on 8 cores, every deck sets num_threads=1, tables stay near 4 by 6 and the driver count search bisects.", "CI prints wall time and core-minutes for each stage, and the measured stages stand in Budgets. Characterising adbank_out_std at tt and ss takes about 1.2 core-minutes, with one thread for each ngspice process."
   10, "The supply rows need resistance, which Magic may fail to extract from a cell without MOS devices.", low, "The supply slices are extracted with RC parasitics, and a failure leaves the row pending with a 'tool:' reason and a via and square count in its place.", "adbank_dvss and adbank_dvdd extract with RC parasitics (they carry MOS decoupling), but signoff's netlist keeps no node at the rail ends, so the supply_dvss and supply_dvdd rows stand pending with a 'tool:' reason. ``python -m adbank.supply_resistance CELL`` and its count of squares and cuts stand in (see Supply slices). The supply_vdd and supply_vss rows are pending with their cells."
   11, "adbank_dvdd cannot leave its pad on TopMetal2, because TM2.bR leaves 0.9 um of exit where Pad.fR needs 7 um.", low, "The pad joins TopMetal1 beneath it and crosses IOVSS on Metal3 to Metal5.", "signoff's drc of adbank_dvdd, clean: its pad is stacked down to Metal3 under the opening and crosses the IOVSS rail in two strips of Metal3 to Metal5 (sign-off run of .ci/run)."
   12, "With adbank_dvss placed left of adbank_dvdd, the output farthest from ground was the rightmost one, not PAD0.", low, "adbank_dvdd is placed before adbank_dvss, so PAD0 lies five pitches from adbank_dvss.", "The bank schematic and the bounce bench. Pending with the bank."
   13, "The keeper lets go near 0.7 V of VDD, before a shifter can flip, and a latch left in a chance state could crowbar the driver while every power row held VDD at 0 V.", high, "The keeper forces both latches into the both-off state, and the power benches ramp VDD slowly up and down.", "For adbank_out_std and adbank_tri_std, benches/power_out_std.sp and benches/power_tri_std.sp (rows power_out_std_* and power_tri_std_*), met at tt and ss in the sign-off run of .ci/run. The ramp rows of the other driver cells are pending."
   14, "A low input was never present while the outputs fell, which is when IOVSS lifts under the level-down inverter.", high, "Both input levels are run in both windows, and the false edges of all four cases are summed.", "For the cell, the same run of ``benches/input_bounce.sp``: PAD at 0.8 V with IOVSS lifted by 0.40 V gives no edge at tt or ss, and a static lift of 0.62 V at tt and 0.59 V at ss is needed to turn Y high. input_false_edges is pending with the bank."
   15, "The driver count was judged on the quiet spike alone, so it could overrun the analog ground budget, and no mix of drives was simulated.", medium, "The count must meet both budgets and names the figure that limits it, and a table of standard and high mixes gives both figures.", "The drivers-per-pair run (``make pairs``, Drivers per supply pair) takes the largest count within both quiet spikes and the analog ground and names the figure that limits it: 12 adbank_out_std at tt, limited by the held-high quiet spike (0.416 V at 13 drivers, where the analog ground reads 4.2 mV). Its tests cover a count just past each budget and the limiting figure. The mix table is pending with the high-drive cells."
   16, "With VDD absent the keeper turned the source follower of adbank_out_npullup fully on, and an IOVDD row with PAD open could not see it.", high, "The keeper holds the follower gate at IOVSS, and every driver cell's power bench measures PAD current at 0 V and at IOVDD.", "For adbank_out_std and adbank_tri_std, the pad_ua rows of both power benches, met at tt and ss in the sign-off run of .ci/run. The power_npullup rows are pending with adbank_out_npullup."
   17, "Only a quiet low PAD0 was measured, although a quiet high output follows IOVDD down as seven outputs rise.", high, "The bounce bench also holds PAD0 high, and quiet_spike_high_v limits its excursion to 0.40 V.", "quiet_spike_high_v. Pending with the bank."
   18, "Taken as a peak, ramp_iovdd_ua failed a working slice as soon as the time step resolved the driver's own 1 ns turn-on pulse.", medium, "The row takes the largest 1 us average at a fixed step and prints the peak beside it.", "benches/power_out_std.sp and benches/power_tri_std.sp, met at tt and ss. The keeper fault is planted for both cells and caught by power_out_std_pad and power_tri_std_pad (see Power-up and Tri-state driver)."
   19, "With two bounce runs, VIL never met a held-high PAD0, which is the quiet state that lifts IOVSS and the analog ground most.", high, "Four runs at each corner cross both quiet states with both input levels, and the rail and analog ground figures take the worst of the four.", "input_false_edges, analog_ground_mv and the drivers-per-pair run. The drivers-per-pair run takes each count's analog ground from the worse of its two quiet states, and its tests take that worse state in both orders. The bank rows are pending with the bank."
   20, "About 36 bounce runs at 3 core-minutes each would have spent more than the whole CI budget.", medium, "Each bounce item has its own run count and budget, the count search and mix table run at tt only, and a convergence check on analog_ground_mv sets the bench step.", "The per-stage core-minutes of CI and the measured budget table. The bounce items are pending with the bank."

Findings of the third review
----------------------------

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Covering test and status"
   :widths: 4, 30, 8, 30, 28

   21, "CI would not fit its budget, because adbank_in's decks stopped inside the kit's darea clamp model after their retries, and every cell with an input would add as many.", high, "The input clamps are gate-off hv MOS, as section 3.2 of the report Input/Output Buffers for ASP allows, the bank's logic check gets a short vectors list, and the budget table is rebuilt from measured costs.", "signoff's logic and arcs of adbank_in pass at tt and ss, and both 'tool:' rows are gone from signoff/pending (see Input buffer). CI's stages are measured in Budgets. The bank's logic check runs six vectors of 20 ns, which tests/test_bank.py checks move every A and PADIN both ways in patterns of their own."
   22, "All six bank rows came from one bench, so the stretch cases ran at ss too and a just-past fault reran every case.", medium, "Three benches, bounce_low, bounce_high and bounce_stretch, with the stretch rows at tt only. A fault reruns only its row's bench.", "The locked rows name the three benches, and their eight rows stand in signoff/pending under those names. Pending with the bank."
   23, "Built as adbank_dvdd is, the core supply slices count about 113 and 122 mohm from pad to rail, past the 100 mohm row.", medium, "The core supply path is counted before it is drawn, crosses under the wide rails on Metal1 to Metal5 and uses both top metals where no rail lies above.", "The supply_vdd and supply_vss rows with their count of squares and cuts: counted at 65.8 mohm (adbank_vss) and 73.6 mohm (adbank_vdd), measured on Magic's whole network at 87.5 and 93.6 mohm (see Supply slices). The rows stand pending with a 'tool:' reason, as the driver pair's do, because signoff's netlist keeps too few rail nodes. tests/test_supply_resistance.py checks the count's lane, rail and parallel segments against the drawn dimensions."
   24, "adbank_clkin, built as the input buffer, shifts the duty cycle past 5 % through its switching point alone.", medium, "adbank_clkin's first stage gets its own n/p ratio, and the clock bench states 1 ns edges at 100 MHz.", "The clock_duty row, whose locked wording now states the edge. Pending with adbank_clkin."
   25, "The kit's rise and fall delays lie within 4 % of each other, so a comparison that swapped them would still agree with the kit.", low, "The comparison bench also runs on adbank_out_std against its own Liberty, whose edges lie 24 % apart, and quotes the kit's Liberty inside its tables only.", "The kit comparison and the tests of its post-processing. Pending with the comparison."
   26, "Decoupling between the rails carries part of each rising edge's load current through the IOVSS lead, so eight drivers fed through the supply slices put -12.5 mV on the analog ground at tt in a review run.", high, "The pull-up taper is sized against the analog ground with the supply slices in the loop, and the drivers-per-pair and bank benches always include them.", "XMP_pu1 was halved to 0.5 / 1 um (Driver sizing). On the pair bench, eight extracted adbank_out_std fed through the extracted supply slices then read -5.01 mV (PAD0 low) and -5.56 mV (PAD0 high) at tt, against -11.77 and -12.55 mV before. With the reordered risers and the slower tapers they read +2.86 and +3.16 mV. The analog_ground and analog_ground_high rows are pending with the bank."

Finding 26 comes from a review run on the plan after the third review, not from a run of this project.

The plan's review gives figures from schematic runs, for example about 90 mA drawn from IOVDD at tt when both final devices came on at power-up. Those are the plan's figures and were not measured in this project.

Findings of the fourth review
-----------------------------

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Covering test and status"
   :widths: 4, 30, 8, 30, 28

   27, "The four shifter risers ran side by side at a 1 um pitch in the order ul, uh, dl, dh, and the channel tracks put dl between dh and uh, so extraction put 11 to 12.5 fF between nets that switch the other way. The extracted adbank_out_std read 7.60 / 8.34 ns at ss against 4.80 / 4.91 ns for its schematic.", high, "Risers and tracks are ordered so that neighbours switch the same way, with the two pairs split by quiet nets or at least 3 um apart.", "``python -m adbank.coupling`` (``make coupling``, run by ``make``) fails any shifter net above 4 fF to the nets of opposite sense. Before the change it read 14.9, 24.1, 23.8 and 13.1 fF on ul, uh, dl and dh of adbank_out_std, and now 2.96, 1.71, 1.94 and 2.04 fF (2.97, 1.52, 2.11 and 2.05 fF in adbank_tri_std). See Driver sizing."
   28, "Slowing the pull-down alone could not reach 12 drivers a pair, because the held-high spike peaks in the rising window as the on-chip IOVDD overshoots at the end of the pull-up edge.", high, "Both tapers are slowed: XMP_pd2 for the held-low spike and XMN_pu2 for the held-high one.", "XMP_pd2 is 0.6 / 1 um and XMN_pu2 0.5 / 0.9 um. ``make pairs`` gives 12 drivers a pair at tt, limited by the held-high spike at 13 (0.392 V at 12, 0.416 V at 13), and the trials of ``make sizing`` stand in the sizing page."
   29, "A 10 fF ceiling on opposite-sense coupling would still leave tPHL at ss past a 7.0 ns target once the tapers are slowed.", high, "The ceiling is 4 fF a net, risers and tracks together, and the ss target is 7.5 ns for both edges.", "The coupling check above, and drive_std and tristate_std at ss: 6.66 / 7.29 ns and 6.62 / 7.36 ns in ``signoff sim`` of the extracted cells."
   30, "The import order put views above layout only, while the bank script writes Verilog through the Verilog writer, and the Liberty writer imports the characteriser.", medium, "Layout and simulation are siblings at the bottom, views above both, then datasheets, then studies.", "Not built yet. adbank/ is still one package of modules side by side, and no test walks its imports."
   31, "The datasheet refuses a pair record only when the schematic's circuit changes, so a layout-only change such as the riser order keeps the old count, and two GDS writes of one layout hash differently.", medium, "GDS is written without timestamps, and the pair record carries the GDS hashes of the driver and both supply slices.", "The layout generators and the bank script write GDS without time stamps, and two builds of one cell give equal bytes (test_two_builds_give_equal_bytes, test_array_gds_is_the_same_on_every_write). The pair record carries the GDS sha256 of each cell that the study ran, and the driver datasheets refuse it when one differs from build/gds (test_changed_layout_fails, and test_moved_riser_makes_the_record_stale with the ul riser moved 1 um on a rebuilt adbank_out_std)."
   32, "Lengthening XMP_pd2 loads pd1, which also turns the final NMOS off, and delays that turn-off against break-before-make.", low, "XMP_pd2 is narrowed, never lengthened, and the crossing of the final gates is reported for every size tried.", "The trials of ``make sizing`` report the crossing at tt and ff for every size (see Driver sizing). In them XMP_pd2 at 1 / 1.5 um moved the crossing at A rise from -63 to -122 ps at tt, and 0.6 / 1 um moved it to -21 ps."

Later findings
--------------

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Covering test and status"
   :widths: 4, 30, 8, 30, 28

   33, "With VDD absent, a 1 us IOVDD ramp lets PAD be pulled low before the keeper acts, and 12 drivers at 2 pF each put the quiet spike past budget.", medium, "The documents state both limits.", "None yet."

Random layout draw
------------------

At the fourth review one random draw of single layout changes was made on the GDS of adbank_in, adbank_tri_std and adbank_dvss, with seed 20261224: 24 mutations, each run through drc and lvs. 16 were caught and 8 survived. Every survivor removed one contact from a diffusion and its Metal1 that keep at least one other contact, so the device and its net are unchanged and neither check can see it. The draw was not repeated in this project, and the survivors stand as listed misses.

.. csv-table::
   :header: "Cell", "Contact removed at (x, y), um", "Why it survives"

   "adbank_dvss", "(46.80, 134.00)", "another contact joins the same diffusion and Metal1"
   "adbank_dvss", "(12.60, 89.54)", "the same"
   "adbank_dvss", "(27.36, 194.04)", "the same"
   "adbank_dvss", "(28.80, 105.84)", "the same"
   "adbank_in", "(43.20, 104.24)", "the same"
   "adbank_in", "(11.16, 104.60)", "the same"
   "adbank_in", "(2.41, 205.24)", "the same"
   "adbank_in", "(15.83, 106.60)", "the same"

Tests that could not fail
-------------------------

A second reading of the suite found thirteen product changes that left it green, each tried on a copy of the project. Each now has a test that fails on the change, and each change was tried once more on a copy with the new tests in place. Only row 13 needed a product change, because the datasheet read ``count = true`` as one driver (Python counts a bool as an int). Row 9 was a gap in the tests alone, since the check already required every key and accepted count 1. The reader of clamp values in the input datasheet also took trailing letters (``1x`` read as 1), and it now accepts one scale letter at most.

.. csv-table::
   :header: "#", "Change tried on a copy", "Test that now fails"
   :widths: 4, 48, 48

   1, "The pair study does not raise when its second look misses", "test_second_look_just_outside_fails, test_delays_against_the_characterisation"
   2, "DELAY_RATIO widened to (0.5, 2.0)", "test_delays_against_the_characterisation (1/0.94 and 1/1.16 refused, 1/0.96 accepted)"
   3, "delays_at with rise and fall exchanged, or slew and load exchanged", "test_delays_read_from_the_characterisation"
   4, "The step refusal takes the smaller move of the two states", "test_step_refused_when_one_state_moves (2.01 % in one state, both orders)"
   5, "combine drops abs() on the held-low spike", "test_negative_held_low_spike_is_past_its_budget (-0.41 V)"
   6, "The rail bounce takes the lesser state", "test_rail_bounce_takes_the_worse_state_in_both_orders"
   7, "The delays come from the held-high run", "test_delays_come_from_pad0_held_low_in_both_orders"
   8, "signed_peak gives a tie to the negative side", "test_signed_peak_tie_goes_to_the_positive_side"
   9, "The pair record check requires only limit, or refuses count 1", "test_pair_entry_without_each_key_fails, test_pair_entry_of_one_driver_is_read"
   10, "capacitance_parts takes only the first clamp line of each kind", "test_clamp_lines_add_up (a clamp in two half lines)"
   11, "The clamp strip bound counts lines instead of summing m", "test_clamp_strip_limit_counts_every_piece (a clamp with m = 2)"
   12, "benches/bounce_sizing.sp takes the lesser state for iovss_bounce_v", "test_sizing_bench_rails_take_the_larger_state (both orders)"
   13, "The datasheet reads count = true as a count", "test_bad_pair_entry_fails (count = true)"

Several assertions on capacitances in farads used ``pytest.approx`` with its default absolute tolerance of 1e-12, under which any two such values agree. They now set the absolute tolerance to zero. With that change every one of them still passed, so no figure was wrong.

Cases of the second review
--------------------------

The five cases filed from a second reading of the plan are the same faults as five of the findings above.

.. csv-table::
   :header: "Case", "Finding", "Status"
   :widths: 8, 10, 82

   1, 13, "Handled for adbank_out_std and adbank_tri_std: the ramp rows of power_out_std and power_tri_std hold at tt and ss. Pending for the other driver cells."
   2, 14, "Pending with adbank_in and the bank (input_false_edges)."
   3, 15, "Handled for adbank_out_std and adbank_tri_std by the drivers-per-pair run, which judges both budgets. Pending with the high-drive cells (their count and the mix table)."
   4, 16, "Handled for adbank_out_std and adbank_tri_std: power_out_std_pad and power_tri_std_pad hold at tt and ss. Pending for adbank_out_npullup and adbank_out_high."
   5, 17, "Pending with the bank (quiet_spike_high_v)."

Power-up
--------

The power bench (``benches/power_out_std.sp``) runs twelve copies of the extracted adbank_out_std in one transient:

- Eight hold VDD at 0 V with the two shifter latches forced into each of their four state pairs through ``.ic`` while the operating point is found, with PAD held at 0 V and at IOVDD.
- Two bring IOVDD up in 1 us and in 100 us with VDD at 0 V and PAD open.
- Two hold IOVDD up while VDD ramps from 0 V to the corner's VDD and back in 100 us each way, with A held low and high and PAD open.

``adbank.power`` reads the currents that the deck writes and prints the figures. It refuses a record in which a forced state drew less than 1 mA at t = 0. When ngspice's ordinary operating point fails, it falls back to a transient operating point that drops the ``.ic`` lines, and the forced cases would then pass without being forced. The deck sets ``rshunt=1e12`` for that reason, because the operating point of all twelve copies did not converge without it.

The figures below come from the whole sign-off run of ``.ci/run`` on a fresh clone of commit d86f214 (``signoff run signoff/adbank.toml``), on the extracted netlist with RC parasitics.

.. csv-table::
   :header: "Figure", "tt", "ss", "Limit"

   "iovdd_ua, VDD at 0 V", 0.0006, 0.0020, "at most 10"
   "pad_ua, VDD at 0 V", 0.00007, 0.0013, "at most 1.0"
   "ramp_iovdd_ua, largest 1 us average", 93.3, 53.6, "at most 1000"
   "ramp_iovdd_peak_ua", 182, 110, "reported"

The same run gives the drive_std figures of ``benches/drive_std.sp``.

.. csv-table::
   :header: "Figure", "tt", "ss", "Limit"

   "vol_v at 4 mA", 0.208, 0.335, "at most 0.4"
   "voh_v at -4 mA", 3.011, 2.509, "at least 2.4"
   "tplh_ns at 2 SL", 3.85, 6.66, "6.0 at tt, 10.0 at every corner"
   "tphl_ns at 2 SL", 4.38, 7.29, "6.0 at tt, 10.0 at every corner"

The peak follows ngspice's time step, so it moves from run to run (380 uA at tt in an earlier ``signoff sim`` of the same deck), while the 1 us average stayed within 1.3 %.

The ramp figure is a steady current that grows during the up ramp and ends when the core side takes over. In a tt run of the deck on the netlist from before the shifter risers were reordered, it grew to about 98 uA and ended at 76.85 us (VDD near 0.86 V). No crowbar was seen in either ramp.

The ramp figure was computed a second way at tt, on that earlier netlist. The deck was run outside signoff with the same models and netlist, once at its 100 ns step and once at a 20 ns step. ``adbank.power`` gave 96.4 uA and 96.9 uA, while the peak moved from 402 uA to 254 uA, so the average does not depend on the step and the peak does. In the first run, ngspice's own ``meas avg`` over the window that ``adbank.power`` picked (75.85 to 76.85 us) gave 96.3 uA.

The fault ``tests/faults/keeper_latch_unforced.patch`` holds the keeper device of the pull-down latch off, in the schematic and in the layout. On a copy it gave pad_ua of 16,284 uA at tt and 10,632 uA at ss, and iovdd_ua of 102 uA at tt, while ramp_iovdd_ua stayed at 129 uA. The ramp row cannot see this fault. With the pull-up latch still forced off, the chance state of the other latch can turn on the final NMOS alone, and that draws nothing from IOVDD into an open PAD. The plan expects such a patch to fail the ramp row, but the fault entry names power_out_std_pad, which catches it.

Tri-state driver
----------------

adbank_tri_std takes NAND(A, EN) into the pull-up shifter and NOR(A, EN inverted) into the pull-down shifter, so a disabled driver holds both final gates off (finding 1). The figures below come from the whole sign-off run of ``.ci/run`` on a fresh clone of commit d86f214, on the extracted netlist with RC parasitics.

.. csv-table::
   :header: "Figure", "tt", "ss", "Limit"

   "vol_v at 4 mA", 0.208, 0.335, "at most 0.4"
   "voh_v at -4 mA", 3.011, 2.509, "at least 2.4"
   "tplh_ns at 2 SL", 3.84, 6.62, "6.0 at tt, 10.0 at every corner"
   "tphl_ns at 2 SL", 4.43, 7.36, "6.0 at tt, 10.0 at every corner"
   "leak_ua, EN low, PAD at 0 V and at IOVDD", 0.0000084, 0.0013, "at most 1.0"
   "iovdd_ua, VDD at 0 V", 0.0006, 0.0020, "at most 10"
   "pad_ua, VDD at 0 V", 0.00007, 0.0013, "at most 1.0"
   "ramp_iovdd_ua, EN high", 93.0, 54.0, "at most 1000"
   "ramp_pad_ua, EN low", 0.00007, 0.0013, "at most 1.0"

During the VDD ramp EN follows VDD, as A does in the high copy, so the core side drives one latch of each copy out of the state that the keeper forced, the pull-down latch with A low and the pull-up latch with A high. ramp_iovdd_ua then reads the same shifter contention as adbank_out_std. The current grows while the shifter pull-down works against the latch's own PMOS at low VDD, and it ends when the latch flips, near 0.86 V of VDD at tt. With EN low during the ramp, as in the first bench, the core side never drove a latch and the row read only the keeper's own load (4.65 uA at tt and 2.65 uA at ss). ramp_pad_ua is still taken with EN low, with PAD held at 0 V and at IOVDD. The limit of 1000 uA is there for a crowbar, not for contention: with the keeper held on through the whole ramp in a trial run outside the project, ramp_iovdd_ua read 442 uA at tt and 199 uA at ss, the most that one latch fighting the keeper draws.

The keeper fault of the Power-up section is shared by both cells, because both take the keeper from ``adbank/driver.py``. In a schematic run of power_tri_std with the keeper device of the pull-down latch held off, pad_ua read 16,486 uA at tt and 10,740 uA at ss, ramp_pad_ua the same, and iovdd_ua 19.9 uA and 10.4 uA, while ramp_iovdd_ua stayed within its limit. The [[fault]] entry keeper_latch_unforced_tri_std therefore names power_tri_std_pad. With EN high during the ramp, ``signoff sim`` of the patched extracted cell gave iovdd_ua of 14.96 uA at tt and 8.88 uA at ss, pad_ua of 16,284 uA and 10,632 uA, and ramp_iovdd_ua of 96.6 uA and 51.8 uA. The unforced latch has no keeper to work against, so the core side sets it near 0.4 V of VDD, long before the forced pull-up latch flips, and the final devices are never on together.

``tests/faults/tri_std_pull_up_on_down_path.patch`` gives the pull-up shifter the nets of the pull-down path, in the schematic and in the layout, so with EN high and A low both final devices turn on once VDD is up. In ``signoff sim`` of a patched copy ramp_iovdd_ua read 14,778 uA at tt and 8,939 uA at ss while the other power rows were met, and with EN low during the ramp the same copy read 4.65 uA and 2.65 uA. Its [[fault]] entry names power_tri_std_ramp_iovdd. The crowbar is about 15 mA rather than the plan's 90 mA, because the final NMOS limits it.

Swapping EN and A in the .subckt line of ``cells/adbank_tri_std.spice`` is caught by lvs, because the cell's [[cell]] table states its port order (finding 8). A trial run of the patch on a copy of the project failed adbank_tri_std/port_order and nothing else in lvs.

Input buffer
------------

adbank_in passes signoff's drc, lvs, pex, lef, original, logic, liberty and arcs checks at tt and ss, and its lvs shows IOVSS and VSS as two of its six ports, so the isolated p-well keeps the grounds apart in this slice too. Its clamps are gate-off hv MOS, an sg13_hv_nmos with gate, source and body on IOVSS in a ptap ring and an sg13_hv_pmos with gate, source and body on IOVDD in an ntap ring, as section 3.2 of the report Input/Output Buffers for ASP allows. Each has two 8 um fingers around one 2 um drain on pad_in, so its drain junction is 16 um2 with 20 um of edge, as large as the 2 um by 8 um antenna diode that it replaces.

The first cut used the kit's dantenna and dpantenna diodes. The current of their darea model steps by a factor of 615 within 0.1 mV at a reverse bias of 3 n kT/q at ss, and its 700 ns transit time turns that into a step of charge, so ngspice stopped with "Timestep too small" as the clamp recovered after PAD fell. signoff's logic at ss and its arcs at both corners stopped there after their retries, and the project's own decks set the transit time to zero to run at all. The PSP junctions of the MOS clamps have no such step, so no deck of the project alters a kit model, and the cell now also extracts with RC parasitics, which crashed Magic on the diodes.

.. csv-table::
   :header: "Figure", "Diodes, tt", "Diodes, ss", "MOS clamps, tt", "MOS clamps, ss"

   "PAD capacitance (fF)", "68.2", "69.0", "72.5", "74.9"
   "tp at 0.2 pF (ns)", "0.638", "0.990", "0.653", "1.007"

In the sign-off run of ``.ci/run`` on a fresh clone the input rows read VIL 1.39 V and 1.32 V, VIH 1.39 V and 1.32 V and tp 0.643 ns and 0.996 ns at tt and ss on the extracted cell. The table's figures come from the adbank_in datasheet (``python -m adbank.datasheet adbank_in build/doc``), the first on the extracted cell with diodes and capacitance only, the second on the extracted cell with MOS clamps and RC parasitics. About 2 fF of the rise is extracted wiring and the rest the clamps' junctions and gate overlap. The datasheet compares the PAD capacitance with a hand sum of the clamps' JUNCAP2 charge and overlap, the resistor, the first inverter's gates and the extracted wiring, within 15 % (-7.9 % at tt, -6.6 % at ss). Most of that gap is the overlap that the kit drops for extracted devices (pre_layout=0 shortens lov and removes the fringe term), which the hand sum takes from the schematic's values.

The n/p ratio of 0.8 was chosen with ``benches/input_threshold.sp`` on the schematic over ratios from 0.4 to 1.2. It switches at 1.39 V at tt and 1.32 V at ss. Y reads VIL and VIH within 2 mV of the switching point, because four inverting stages give so much gain, so these figures say little about the noise margin of the first stage alone. The page adbank_in input threshold repeats the sweep on the extracted netlist with the first NMOS resized, and over IOVDD from 3.0 V to 3.6 V (``make threshold``). Every ratio from 0.4 to 1.2 keeps the thresholds inside the window of the input rows at both corners, and the smallest margin is 449 mV, VIH at ss with IOVDD at 3.6 V.

The cell's own false-edge case is ``benches/input_bounce.sp`` (``python -m adbank.bench benches/input_bounce.sp adbank_in``, on the extracted netlist at tt and ss). It holds PAD at 0.8 V and at 2.0 V from the board while a 0.40 V triangle, 1 ns up and 2 ns down, lifts the cell's IOVSS or pulls its IOVDD down, and counts crossings of VDD/2 on Y. All four cases gave no edge at either corner. Two more cases hold PAD 0.1 V short of the switching point, on the side that each window pushes towards, and the run fails unless both show edges. Each gave 2 edges at both corners, so the count can see a false edge. A static sweep in the same deck finds that IOVSS must lift by 0.62 V at tt and 0.59 V at ss before a low PAD turns Y high, about 0.2 V above the quiet-spike budget, although the second hv inverter hands the lift to the level-down inverter. The bank-level count, input_false_edges, is pending with the bank.

Supply slices
-------------

adbank_dvss and adbank_dvdd pass signoff's drc, lvs, pex, lef and original checks, with IOVSS and VSS as two nets. Their decoupling is 32.1 pF and 29.4 pF at tt in a hand calculation, from 11 rows of hv MOS capacitors (Cox W L with the kit's hv oxide) and two cmim each (1.5 fF/um2 and 40 aF/um of edge). An AC run at 1 MHz of the extracted netlists at tt with IOVDD at 3.3 V reads 31.84 pF and 29.30 pF, 0.8 % and 0.4 % below (``python -m adbank.decoupling``, which fails past 10 %).

The pad to rail resistance is measured on the resistor network that Magic extracts for the pad's net. ``python -m adbank.supply_resistance CELL`` (after ``make build/extracted/CELL.spice``) checks that the netlist and Magic's node file come from the same extraction, takes every node of the pad's net on the rail band within 6 um of each slice edge, holds them at 0 V and drives 1 A into the pad centre in an ngspice operating point. It gives each side alone, repeats the pick without the supply lanes (x = 4 to 66 um), and adds the 0.5 mohm that Magic's netlist writer puts on every resistor, because signoff's netlist carries it. A count of squares and cuts along the same path, with the sheet and cut resistances of the typical section of the kit's Magic extraction file, stands beside each figure and must agree within a factor of 1.5.

.. csv-table::
   :header: "Slice", "Extracted (mohm)", "Left, right alone (mohm)", "Count (mohm)"

   "adbank_dvss", "48.6", "48.6, 271", "10.2"
   "adbank_dvdd", "72.9", "82.8, 81.0", "55.1"

Both slices are under the 100 mohm limit. In adbank_dvdd the two figures agree within the factor of 1.5. In adbank_dvss they do not, which is a listed miss: Magic keeps no node on the IOVSS rail beyond x = 57 um, so its path to the edges runs through the lane's via stack and the decoupling rings. From the pad to the whole rail band adbank_dvss reads 10.7 mohm, against 6.2 mohm from the count. signoff's own netlist keeps only the nodes that carry a net name, a device terminal or a capacitor, so a signoff bench cannot hold the rail ends, and both rows stand pending with a 'tool:' reason.

adbank_vss and adbank_vdd answer row 23 of the third review. Their path from the pad to the narrow rail was counted in squares and cuts before it was drawn (``hand_core`` in adbank/supply_resistance.py): the pad stacks down to Metal1 under its opening, the lane crosses under both wide rails on Metal1 to Metal4 (adbank_vss) or Metal1 to Metal5 (adbank_vdd) in three 21 um strips, and both top metals take over 5 um past the IOVDD rail. adbank_vdd carries Metal2 to Metal5 on under the VSS rail, beside the top metals, into a plate of both top metals over its VDD rail. The count is 65.8 mohm (adbank_vss) and 73.6 mohm (adbank_vdd) to both edges, and 77.7 and 85.6 mohm to one. Magic's whole network of the RC extraction reads 87.5 and 93.6 mohm, each the left edge's, because the nodes that it keeps within 6 um of the right edge lie on a via stack of the isolated p-well's ring. signoff's netlist keeps 2 and 1 nodes on the narrow rail bands, so the supply_vss and supply_vdd rows stand pending with a 'tool:' reason, as the driver pair's do.

The kit's DRC deck shaped the path in three places. A lane strip wider than 30 um fails Slt.c (metal wider than 30 um without slits), so the lane runs in strips of 21 um. Metal5 under the pad's TopVia2 ring fails Pad.gR, which asks 1.4 um of the metal under the ring within dfpad, so Metal5 starts past the pad and joins the lane through a Via4 array. A sparse TopVia2 fill under the pad opening fails Pad.kR, so the pad reaches TopMetal1 through its ring of 122 TopVia2 alone.

Both core supply slices carry VDD to VSS decoupling in an isolated p-well on VSS over nBuLay: five rows of sg13_lv_nmos capacitors, 34.44 pF by Cox W L at tt, which an AC run of the extracted netlists at 1 MHz reads as 28.49 pF (adbank_vss) and 29.30 pF (adbank_vdd). An lv capacitor at 1.2 V holds less than Cox W L by the poly depletion and the inversion layer's depth that the kit's model carries, so ``python -m adbank.decoupling`` judges an lv pair in 0.75 to 1.05 of the hand value. adbank_vss also has a cmim under each wide rail, 2.41 pF by hand and 2.59 pF in the AC run. adbank_vdd has no IOVDD to IOVSS decoupling, because its lane needs all five lower metals under the wide rails.

adbank_bank abuts the thirteen slices with ``python -m adbank.bank build/gds adbank_bank`` (``make abut``), and signoff's drc, lvs and logic at tt and ss pass on it. Every rail crosses every slice edge on both top metals. The guard rings do not meet at the edges, because each slice closes its own rings inside its frame. The user guide gives the bank's order, its picture, the ring gaps and the rail resistance that its capacitance-only extraction leaves out.

Bounce on the bank
------------------

Three signoff command benches run on the extracted bank (``python -m adbank.bounce BENCH``, deck benches/bounce.sp). Every supply port of the bank reaches an ideal board supply through 5 nH and 0.1 ohm, every output carries 10 pF, A1 to A7 switch together on 1.2 V edges of 100 ps (rising at 5 ns, falling at 65 ns, 60 ns windows so that the leads' ring has died down before the next edge), and A0 holds PAD0. PADIN is held through 50 ohm at 0.8 V in one run and at 2.0 V in the other, and the two runs of a bench go as parallel ngspice processes. The analog ground node reaches the bank's IOVSS through 1 kohm and the board through its own 5 nH. The capacitance-only netlist has one IOVSS node, so the analog ground and PAD0 see the rail that all slices share (see the user guide's Extraction). bounce_low and bounce_high print the worst of their two runs, with the false edges on Y (crossings of VDD/2, taken against the core's VSS) summed over both runs and windows. bounce_stretch runs the 100 ohm coupling with PAD0 held high and the 2 mA DC sink on each standard load with PAD0 held low.

The step is fixed for each corner by a convergence check on analog_ground_mv. At tt, halving 10 ps moved the figure with PAD0 held high by 2.8 % (3.834 to 3.730 mV), past the 2 % bound, and halving 5 ps moved it by 0.45 % (to 3.747 mV), so tt runs at 5 ps. At ss, halving 10 ps moved it by 0.44 % (held high) and 0.42 % (held low), so ss runs at 10 ps. These runs were made with ``python -m adbank.bounce`` outside signoff, with the corner's models and the netlist of ``signoff extract`` for adbank_bank at commit d344b7b, and the bounce page (bounce.rst) gives the same check with the held-low run at 2.5 ps too (0.73 %).

.. csv-table:: The same runs at the chosen steps
   :header: "Figure", "Limit", "tt, PAD0 low", "tt, PAD0 high", "ss, PAD0 low", "ss, PAD0 high"

   "quiet_spike_v", "0.40 V", "0.269", "0.298", "0.094", "0.111"
   "analog_ground_mv", "10 mV", "3.40", "3.73", "2.37", "2.41"
   "input_false_edges", "0", "0", "0", "0", "0"
   "iovss_bounce_v (reported)", "", "0.292", "0.285", "0.108", "0.107"
   "iovdd_bounce_v (reported)", "", "0.334", "0.349", "0.153", "0.158"
   "tplh_ns, tphl_ns of PAD1 (reported)", "", "4.01, 4.49", "4.01, 4.49", "6.89, 7.54", "6.89, 7.54"
   "analog ground over 5 ps times the steepest IOVSS slope", "", "1.00", "0.98", "1.18", "1.16"
   "quiet spike over the rail that PAD0 follows", "", "0.92", "0.85", "0.87", "0.71"

The bounce equation page (bounce_equation.rst, ``make equation``) sets equation (3) of section 3.4 of the report beside these runs and the pair bench's: at tt it reads 1.5 to 1.8 times the simulated quiet spike.

bounce_stretch, run with ``signoff sim signoff/adbank.toml bounce_stretch --corner tt`` on the tree of this section, reads 18.78 mV on the analog ground at 100 ohm with PAD0 held high and 0.416 V of quiet spike with the 2 mA DC sink on each standard load and PAD0 held low, where PAD0 sits at its low level of about 0.2 V under the 4 mA before any edge and the spike counts from 0 V. Both miss their stretch limits (10 mV and 0.40 V), which gate nothing and which signoff prints as missed. With the DC load the analog ground reads -11.2 mV in the rising window, which no row judges.

The second look compares, in the run and window of each peak, the analog ground with L/R (5 ps) times the steepest IOVSS slope and the quiet spike with the excursion of the rail that PAD0 follows through its driver (IOVSS held low, IOVDD held high). Both agree in sign and within a factor of 1.2 at tt. bounce_low and bounce_high print both ratios as ground_second_look and spike_second_look, which no row judges.

At tt both analog ground peaks lie 1.47 ns after A falls, where XMP_pd2 starts to turn the final NMOS of seven drivers on (tphl is 4.49 ns), and the held-low quiet spike 7.5 ns after it, on the ring of the leads that follows. The held-high spike lies 7.1 ns after A rises, in the rising window, where the final PMOS turns on. A stronger XMN_pu2, which turns the final PMOS on, took the held-high spike only to 0.372 V at 8 times its strength (1 um by 0.45 um), while the analog ground rose to 27 mV. XMP_pd2, which pulls the final NMOS gate up, moves both falling-window figures, so both faults widen it:

.. csv-table:: Trial runs of XMP_pd2 on copies, bank extracted, tt, 5 ps (10 ps for 2 um by 0.4 um held high)
   :header: "XMP_pd2 (um)", "quiet_spike_v, PAD0 low", "analog_ground_mv, PAD0 low", "analog_ground_mv, PAD0 high"

   "0.6 by 1 (the design)", "0.269", "3.40", "3.73"
   "1.2 by 1", "", "", "6.36"
   "1.6 by 0.8", "0.389", "9.82", "10.79"
   "2 by 0.8", "0.399", "12.31", ""
   "2.4 by 0.8", "0.406", "14.61", ""
   "3 by 0.8", "0.412", "17.63", ""
   "2 by 0.4", "0.422", "25.48", "27.08"

The fault analog_ground_past_budget (tests/faults/analog_ground_past_budget.patch, 1.6 um by 0.8 um) reads 10.79 mV with PAD0 held high, 7.9 % past the budget, and fails the analog_ground_high row. The fault quiet_spike_past_budget (2 um by 0.4 um) reads 0.422 V with PAD0 held low, 5.5 % past, and fails the quiet_spike row. The held-low spike grows slowly with the device between 1.6 and 3 um (0.389 to 0.412 V) while the analog ground grows fast, so the spike's fault also puts the analog ground far past its budget; the cause of that slow growth was not looked into. signoff's faults check confirms each entry on a copy.

Budgets
-------

The table sets the plan's budgets beside what CI measured. The figures come from one run of ``.ci/run`` on a fresh clone of commit d86f214, with an empty HOME, on 8 cores. CI prints the wall time and the core-minutes of each stage, and the build log prints the core-minutes of every characterisation.

.. csv-table::
   :header: "Item", "Budget", "Measured"

   "CI, whole library", "40 minutes wall, 150 core-minutes", "14.7 minutes wall, 47.3 core-minutes"
   "build stage (``make``)", "", "189 s, 10.46 core-minutes"
   "test stage (``make test``, 905 tests)", "5 core-minutes", "92 s, 1.78 core-minutes"
   "signoff stage", "", "600 s, 35.06 core-minutes"
   "characterisation of adbank_out_std at tt and ss", "3 core-minutes", "1.04 core-minutes"
   "characterisation of adbank_tri_std at tt and ss", "3 core-minutes", "4.30 core-minutes, over its budget"
   "characterisation of adbank_in at tt and ss", "3 core-minutes", "0.34 core-minutes"
   "bounce_low and bounce_high at tt and ss", "24 core-minutes", "about 32.6 core-minutes, over its budget: each bench takes about 10.5 core-minutes at tt (two runs at 5 ps) and 5.8 at ss (two runs at 10 ps), from the user time of the runs outside signoff"
   "bounce_stretch, at tt only", "6 core-minutes", "about 10.5 core-minutes, over its budget"
   "the two bounce faults", "24 core-minutes", "about 38 core-minutes, over its budget: each reruns its bench at tt and ss on a patched copy of the bank"
   "drivers per pair, a study outside CI (``make pairs``)", "25 core-minutes for both drives", "12 runs for adbank_out_std at a 10 ps step (4 of them the step check, 2 of them at 5 ps), 51.5 core-minutes and 21 minutes wall on 8 cores with the build before it (57.4 in a second run that shared the machine), over its budget; adbank_tri_std takes its count"
   "taper trials, a study outside CI (``make sizing``)", "", "50 runs for five trials, 287.0 core-minutes and 52 minutes wall on 6 processes"
   "mix table, a study outside CI", "10 core-minutes", "pending with the high-drive cells"
   "comparison with the kit's cells, a study outside CI (``make kit``)", "", "42 runs at tt and ss, 66.7 core-minutes and 12 minutes wall on 8 processes with the kit's extraction"

The core supply slices and the bank joined after that run. In a run of ``.ci/run`` on a fresh clone of commit 6b240f0 the stages took 362.0 s and 12.81 core-minutes to build, 85.2 s and 1.61 core-minutes to test (1076 tests), and 412.4 s and 33.45 core-minutes to sign off, 14.3 minutes and 47.9 core-minutes in all. The build grew by the RC extraction of adbank_vss and adbank_vdd, about 90 s each on one core (adbank_dvss takes 12 s), which nothing in the build reads, so ``make`` now leaves them to signoff's pex and to ``make build/extracted/CELL.spice``. In that run signoff's drc took 146 s for all eight cells with the bank in one run of the kit's deck, lvs 45 s (of which Magic's extraction of the bank about 30 s), pex 147 s and logic 137 s.

With the bounce benches and their faults, a local ``signoff run signoff/adbank.toml`` on 8 cores took 1040 s and 105.7 core-minutes, against 33.5 core-minutes without them: spec took 575 s and faults 464 s. The 5 ps step at tt, which the convergence check asks for, doubles the cost of a tt run against 10 ps. The windows could end sooner where the tail check allows it (they are 60 ns, and 45 ns left 4 % of the peak in the last 5 ns); the benches and faults have not been made cheaper yet.

Before the input clamps became MOS and the test stage stopped rebuilding the project, the same run took 161 s and 8.49 core-minutes to build, 354 s and 18.56 core-minutes to test, and 824 s and 35.30 core-minutes to sign off, about 22 minutes and 62.4 core-minutes in all. signoff's arcs check alone took about 9.5 minutes then, most of it in adbank_in's stopping decks, and 65 s now. In signoff the faults check is the longest (304 s for six entries), because each entry rebuilds a patched copy and reruns its check. The signoff stage of this run shared the machine with test runs outside CI, so its wall time reads high, against 454 s in the run before.

The drivers-per-pair budget of 25 core-minutes is meant for both drives, and adbank_out_std alone now takes 51.5. An earlier run of the same twelve runs read 102.9 core-minutes and 39 minutes wall, and the cause of that difference was not looked into. With the slower tapers the analog ground peaks on the ring of the leads, where a 20 ps step read it 3 % above 10 ps with PAD0 held low, so the step check now runs at 10 ps and at 5 ps. Each of the two 5 ps runs costs twice a 10 ps run, and every probe costs twice what it did at 20 ps. The search also walks one count at a time, so its last probes run two processes on eight cores. The study must be made cheaper before adbank_out_high is added, for example by sharing the step check between the drives, whose bench is the same, and by running the found count and the next one in one batch with the slow-corner run.

The characterisation of adbank_tri_std exceeds its 3 core-minutes, because it runs three timing groups over the same grid (combinational, three_state_enable and three_state_disable) where adbank_out_std runs one, and its disable runs take their step from the shorter of delay and transition. It must be made cheaper before the high-drive and bidirectional cells add their own.
