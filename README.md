# adbank

adbank is a library of pitch-matched 3.3 V I/O slices for IHP SG13G2, with a 1.2 V core side. Each slice is 70 um wide and 240 um tall, with its bond pad at the die edge and its core-side pins on Metal2 at the top edge. The cells built so far are adbank_out_std, the standard-drive output, adbank_tri_std, the standard-drive tri-state output, adbank_in, the input buffer, adbank_dvdd and adbank_dvss, the driver supply pads, and adbank_vdd and adbank_vss, the core supply pads. adbank_bank is the bank of thirteen of them that proves the library, abutted by script (see The bank in doc/user_guide.rst).

## Setting up

You need these tools on the machine:

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) | device models, DRC and LVS decks |
| KLayout, Magic, Netgen | DRC, extraction and LVS, through `signoff` |
| ngspice | the benches |
| Python 3.11 with venv | the layout generators and tests |
| `signoff` | the project's sign-off. Its last line decides: only SIGNOFF PASS is signed off. |
| make, git, patch, bc | the build, the tests and CI |

These commands do the rest:

| Command | What it does |
|---|---|
| `make` | creates the Python environment in `.venv` from requirements.txt when it is missing, then builds every cell's layout, LEF, extracted netlist (adbank_vss's and adbank_vdd's only when asked for, with `make build/extracted/adbank_vss.spice`, because nothing in the build reads them), Liberty and Verilog views and datasheet under build/, and the bank adbank_bank |
| `make abut` | abuts the thirteen slices of the bank, in the order that adbank/bank.py states, into build/gds/adbank_bank.gds, with its schematic and Verilog in build/cells/ and a picture of its layout in build/doc/adbank_bank.svg |
| `make lib` | characterises every cell on its extracted netlist at tt and ss and writes one Liberty file for each corner into build/lib/ |
| `make datasheet` | simulates every extracted cell at tt and ss and writes its datasheet, for example build/doc/adbank_out_std.rst, with a delay plot beside it |
| `make test` | runs the tests in that environment |
| `make coupling` | sums, for each level-shifter net of the extracted drivers (ul, uh, dl, dh), the capacitance to the nets that switch the other way, and fails above 4 fF; `make` runs it after extraction |
| `make sizing` | runs the bounce sizing bench of adbank_out_std on its schematic and on its extracted netlist at tt and ss, then the taper trials of `adbank/sizing.py`, and writes build/doc/sizing_trials.rst (not part of `make`) |
| `make pairs` | finds how many drivers of adbank_out_std one pair of driver supply slices can serve within the quiet spike and analog ground budgets, on the extracted slices at tt, runs that count at ss, and writes build/doc/pairs.rst with its record build/doc/pairs.toml (not part of `make`) |
| `make threshold` | sweeps the n/p ratio of adbank_in's first stage and IOVDD on its extracted netlist at tt and ss and writes build/doc/adbank_in_threshold.rst with its plot (not part of `make`) |
| `make bounce` | runs bounce_low and bounce_high on the extracted bank at each corner's step and at half of it into build/bounce, then writes build/doc/bounce.rst and its plot from those runs and from the bounce benches, faults and waveforms of the last `make signoff` (not part of `make`; about 100 core-minutes by the user time of the runs behind doc/bounce.rst) |
| `make equation` | sets equation (3) of section 3.4 of the report Input/Output Buffers for ASP, with its own values and with SG13G2 values, beside the quiet spikes of doc/pairs.rst and of the last `make signoff`'s bounce_low, and writes build/doc/bounce_equation.rst with its plot (not part of `make`) |
| `make kit` | extracts the kit's sg13g2_io cells from their GDS under PDK_ROOT with `signoff extract signoff/kit.toml`, runs adbank's slices and the kit's on the same benches at tt and ss, and writes build/doc/kit_comparison.rst with its plot (not part of `make`) |

`make` writes nothing outside build/ and `.venv`. The committed views in lef/, lib/ and verilog/ and the datasheet in doc/ change only when you run `make views`, which copies the rebuilt ones over them. Run it on purpose after a change to a cell and commit the result, because `signoff` compares the committed views with the rebuilt ones.

The driver datasheets give drivers per supply pair from studies/pairs.toml, the record of the last `make pairs`. They refuse it when the circuit of the cell's schematic (its lines without comments) has changed since that run, or when the GDS of the driver or of either supply slice in build/gds differs from the sha256 that the record carries. The layout generators write GDS without time stamps, so one commit always gives the same bytes. After a change to a driver or a supply slice, run `make pairs` (about 50 core-minutes, 20 minutes on 8 cores), copy build/doc/pairs.rst into doc/ and build/doc/pairs.toml into studies/, and then run `make views`.

`make signoff` runs `signoff run signoff/adbank.toml` after the build. CI runs `.ci/run`, which installs the system packages, runs `make`, `make test` and the whole sign-off, and prints the wall time and core-minutes of each stage and then signoff/pending. It fails when `git status` shows any change after the build, so a build that writes a committed view or a file outside build/ and `.venv` is caught where it ran. `make test` checks the Makefile's rules for the same thing with dry runs, and builds nothing.

## Cells

| Cell | Pins | Supplies |
|---|---|---|
| adbank_out_std | A (Metal2), PAD (TopMetal2) | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |
| adbank_tri_std | A and EN (Metal2), PAD (TopMetal2) | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |
| adbank_in | PAD (TopMetal2), Y (Metal2) | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |
| adbank_dvss | none; the pad is IOVSS | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |
| adbank_dvdd | none; the pad is IOVDD | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |
| adbank_vss | none; the pad is VSS | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |
| adbank_vdd | none; the pad is VDD | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |
| adbank_bank | A0 to A7 and Y (Metal2), PAD0 to PAD7 and PADIN (TopMetal2) | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |

The rails run across the slice on both top metals: IOVSS at y = 73 to 103 um, IOVDD at 109 to 139 um, VSS at 200 to 210 um and VDD at 216 to 226 um, so slices connect by abutment. PAD leaves the pad on TopMetal2 through a notch in the IOVSS rail (x = 28.5 to 41.5 um, up to y = 78.5 um), because the kit's pad rules allow no TopVia2 within the pad. Only IOVSS taps the substrate. The core-side devices and the level-shifter NMOS sit in an nBuLay-isolated p-well on VSS, so IOVSS and VSS are two nets.

adbank_tri_std is adbank_out_std with an enable. EN high enables the driver and EN low puts PAD in high impedance. On the core side NAND(A, EN) drives the pull-up path and NOR(A, EN inverted) drives the pull-down path, so a disabled driver holds both final gates off. EN sits on its Metal2 pin site at x = 34.7 to 35.3 um on the top edge.

adbank_in passes PAD through a 500 ohm rppd resistor to an inner node, pad_in, which two gate-off hv MOS clamp to the wide pair: an sg13_hv_nmos with gate, source and body on IOVSS inside a ptap ring, and an sg13_hv_pmos with gate, source and body on IOVDD inside an ntap ring over its NWell. Section 3.2 of the report Input/Output Buffers for ASP allows transistors in place of its clamp diodes. Each clamp has two 8 um fingers around one drain drawn 2 um long, so its drain junction (16 um2 with 20 um of edge) is as large as the 2 um by 8 um antenna diode that it replaces. The clamps sit beside the pad exit, left and right of the resistor. A ratioed hv inverter (n/p width ratio 0.8, switching near 1.39 V at tt and 1.32 V at ss) and a second hv inverter follow on the wide pair. An hv inverter on VDD and VSS brings the signal down to 1.2 V, and an lv inverter drives Y, which sits on its Metal2 pin site at x = 52.2 to 52.8 um. The hv PMOS of the level-down inverter sits in the VDD-tied NWell of the isolated region, which is its own supply. adbank_in is extracted with RC parasitics, as the drivers are. Magic's resistance extraction crashed (signal 11) on the antenna diodes of the first cut, as signoff's manual warns for cells with diodes, and it runs on the MOS clamps.

adbank_dvss joins its pad to the IOVSS rail through three 20 um fingers of TopMetal2 and TopMetal1 with 90 TopVia2 between them. One solid exit would be a plate 35.9 um tall, past the slit rule of the wide top metals. adbank_dvdd cannot leave its pad on the top metals towards IOVDD, because the IOVSS rail lies between and Pad.fR asks for 7 um of exit where TM2.bR leaves 0.9 um. Its pad is stacked down to Metal3 under the opening, crosses under the IOVSS rail in two 29 um strips of Metal3 to Metal5, and stacks up into the IOVDD rail. Both slices fill their free area with IOVDD to IOVSS decoupling:

| Slice | hv MOS capacitors | cmim | Total at tt |
|---|---|---|---|
| adbank_dvss | 11 rows of sg13_hv_nmos, 11 fingers of 9.6 um by 5 um each, gate on IOVDD, 27.0 pF | one under each wide rail, 5.1 pF | 32.1 pF |
| adbank_dvdd | the same, 27.0 pF | one on each crossing strip under IOVSS, 2.4 pF | 29.4 pF |

The MOS figures take Cox W L with the kit's hv oxide (4.65 fF/um2), and the cmim figures its 1.5 fF/um2. Each row of MOS capacitors sits in its own P+ ring on IOVSS. The supply slices have LEF (CLASS PAD POWER, with the pad in its rail's pin) and Verilog models with supplies only, but no Liberty and no datasheet.

adbank_vss and adbank_vdd reach the narrow rails, which lie beyond both wide rails. Their path was counted in squares and cuts before it was drawn (`hand_core` in adbank/supply_resistance.py). The pad stacks down to Metal1 under its opening through a ring of 122 TopVia2 and crosses under both wide rails in three strips of 21 um, on Metal1 to Metal4 in adbank_vss and Metal1 to Metal5 in adbank_vdd. Both top metals take over 5 um past the IOVDD rail, in two strips of 29.5 um. In adbank_vss they run into the VSS rail. In adbank_vdd they stand beside Metal2 to Metal5, which carry the path on under the VSS rail and rise into a plate of both top metals over the VDD rail. No strip is wider than 30 um, so no metal needs slits. The count is 65.8 mohm for adbank_vss and 73.6 mohm for adbank_vdd to both edges. Their free area carries VDD to VSS decoupling: five rows of sg13_lv_nmos capacitors, fourteen fingers of 8.4 um by 3.8 um each, gate on VDD, in an isolated p-well on VSS over nBuLay inside an N+ ring on VDD. Their source and drain meet on Metal1 under the fingers, so that adbank_vdd's crossing can run over them on Metal2 to Metal5. Under the wide rails the lane leaves room for IOVDD to IOVSS decoupling only in adbank_vss, whose count allows the lane to give up Metal5 there for a cmim under each wide rail. Neither slice taps the substrate. In the bank their neighbours' IOVSS rings do.

| Slice | VDD to VSS by hand (Cox W L) | VDD to VSS, AC run at tt | IOVDD to IOVSS by hand | IOVDD to IOVSS, AC run at tt |
|---|---|---|---|---|
| adbank_vss | 34.44 pF | 28.49 pF | 2.41 pF (two cmim) | 2.59 pF |
| adbank_vdd | 34.44 pF | 29.30 pF | none | none |

The AC runs are `python -m adbank.decoupling` on the extracted netlists at 1 MHz. An lv capacitor at 1.2 V holds less than Cox W L, because the kit's model carries the depletion of the poly gate and the depth of the inversion layer, so a pair with lv capacitors must read 0.75 to 1.05 of the hand value, and a pair without them within 10 %.

adbank_bank is abutted by adbank/bank.py from the slices' own layouts, placed 70 um apart as instances, in this order from the left: adbank_out_std four times, adbank_dvdd, adbank_dvss, adbank_out_std four times, adbank_vss, adbank_vdd, adbank_in. The script labels the merged ports in the top cell, writes a schematic and a Verilog model made of the slices' own, and fails unless every rail crosses every slice edge on TopMetal1 and TopMetal2. Signal pins that repeat get an index from the left (A0 and PAD0 are the leftmost output's), and adbank_in's PAD is named PADIN. signoff judges adbank_bank as a cell of its own in drc, lvs, pex and logic, extracted with capacitance only. The guard rings do not meet at the slice edges: each slice closes its own rings inside its edges, which the script reports. doc/user_guide.rst shows the bank's layout, the ring gaps and what the capacitance-only extraction leaves out.

![adbank_bank](doc/adbank_bank.svg)

### Layout generator

Both cells are drawn by the same parts, so they differ only in their core-side logic and the nets that it hands to the level shifters.

| Module | Draws |
|---|---|
| adbank/frame.py | the pad, the pad exit, the four rails and the supply spines and stacks |
| adbank/placement.py | device rows, their gate, drain and source landings, and the Metal3 routing channels |
| adbank/driver.py | the final pair in its guard rings, the keeper, the shifter latches and tapers on the wide pair, and the isolated p-well with the shifter NMOS |
| adbank/core.py | the core-side logic of each cell: the buffer of adbank_out_std and the enable logic of adbank_tri_std |
| adbank/receiver.py | the pad protection of adbank_in, its inverters on the wide pair and its level-down stage |
| adbank/supply.py | the pad connections and decoupling of the four supply slices |
| adbank/bank.py | the bank's order and arrays of slices by abutment, with their schematic, Verilog and a picture (`python -m adbank.bank build/gds adbank_bank`, or `... NAME CELL ...` for another array) |
| adbank/coupling.py | the coupling check of the shifter nets on the extracted drivers (`python -m adbank.coupling CELL ...`) |
| adbank/sizing.py | the taper trials: copies of the extracted adbank_out_std with XMP_pd2 and XMN_pu2 resized, each run on the pair, drive and crossing benches (`python -m adbank.sizing build/doc`) |
| adbank/kit.py | the kit's schematic for extraction, written from its CDL at run time, the wrappers that give either cell the benches' ports, and the comparison (`python -m adbank.kit study build/doc`) |
| adbank/kit_liberty.py | delays read from a Liberty file's tables at one slew and load, refused outside the tables |
| adbank/cells.py | each cell from these parts, with its labels (`python -m adbank.cells build/gds CELL`) |
| adbank/pcells.py | the own PCells: hv and lv MOSFET, tap ring, via stack, bond pad |
| adbank/devices.py | the own rppd resistor, gate-off MOS clamp and cmim |

With VDD absent and IOVDD up, a keeper on the wide pair forces both shifter latches into the state that turns both final devices off, so PAD is in high impedance until the core side drives it. The keeper lags a fast IOVDD ramp. With VDD absent and IOVDD ramped in 1 us, PAD is driven low while IOVDD rises, so it is not in high impedance during such a ramp. The power bench and its figures are described in doc/design_review.rst.

### Resistor and clamp PCells

The pad resistor and the clamps of the input cell and the MIM capacitors of the supply slices are drawn by adbank/devices.py. Sizes are given in nm, on the 5 nm grid and within the model's limits, or the generator raises LayoutError. Magic extracts each as the kit's device, and netgen matches it to schematic lines of these forms:

| PCell | Schematic line | Ports | w and l |
|---|---|---|---|
| `Rppd(w, l)` | `XR_pad PAD pad_in IOVSS rppd w=2u l=3.6u` | plus, minus | 0.5 um to 1 mm |
| `Clamp("n", w, l, nf, drain_length)` | `XMN_clamp pad_in IOVSS IOVSS IOVSS sg13_hv_nmos w=16u l=0.45u ng=2 ad=16p pd=20u as=5.44p ps=33.36u` | drain (the Metal2 strap), ring (the bottom side of the ptap ring, Metal1) | as the kit's hv MOS, with an even nf |
| `Clamp("p", w, l, nf, drain_length)` | `XMP_clamp pad_in IOVDD IOVDD IOVDD sg13_hv_pmos w=16u l=0.4u ng=2 ad=16p pd=20u as=5.44p ps=33.36u` | drain, ring (the bottom side of the ntap ring over the NWell) | as the kit's hv MOS, with an even nf |
| `Cmim(w, l)` | `XC_left IOVSS IOVDD cap_cmim w=27.8u l=28.8u` | plus (the top plate, to TopMetal1 through Vmim), minus (the Metal5 bottom plate) | 1.14 um to 1 mm, 1.3 to 5625 um2 of area |

The resistor is straight along y, with a head of one contact row at each end, and l is the length under SalBlock. Its third terminal is the substrate, so it goes to IOVSS. Magic gives no b and netgen ignores it, so b can be left out. At w = 2 um and l = 3.6 um the resistor is 500 ohm at tt (465 ohm of body at 260 ohm per square and 17.5 ohm in each head), 547 ohm at res_wcs and 454 ohm at res_bcs.

A clamp is the project's hv Mosfet with every drain drawn drain_length long and filled with contact columns, so nf must be even and every drain lies between two gates. The gate comb is tied up and the source bar down to a tap ring 1 um wide, 0.8 um clear of the device, ThickGateOx and implants included. Magic splits the shared drain between the two fingers (ad = 8p and pd = 10u each), and the sum equals the schematic's ad and pd. netgen does not compare ad, pd, as and ps, so the schematic states them to make its own runs see the drawn junction, because the model's default for ng = 2 assumes a minimum drain of 0.38 um.

Every device has its origin at the lower-left corner of its outline, which is the implant of the resistor and the outer edge of a clamp's ring, and its ports are boxes in that frame. The resistor takes w + 0.4 um by l + 1.22 um. The clamps of adbank_in take 7.86 um (n) and 7.76 um (p) by 12.94 um, with 0.3 um of NWell around the p clamp's ring.

### Documents and benches

| Document | Contents |
|---|---|
| doc/adbank_out_std.rst | datasheet of adbank_out_std in the table form of Appendix B of the report Input/Output Buffers for ASP, generated |
| doc/adbank_tri_std.rst | datasheet of adbank_tri_std in the same form, with its enable and disable times and leakage, generated |
| doc/adbank_in.rst | datasheet of adbank_in: VIL, VIH, switching point, PAD capacitance and delay over Y load, generated by adbank/input_datasheet.py |
| doc/adbank_in_threshold.rst | how the n/p ratio of adbank_in's first stage and IOVDD move VIL, VIH and the switching point, generated by adbank/threshold.py |
| doc/kit_comparison.rst, doc/kit_delay.svg | adbank's slices beside the kit's I/O cells after extraction, and the delay over load of the output drivers, generated by adbank/kit.py |
| doc/sizing.rst | the taper sizes of adbank_out_std and the bounce runs that chose them |
| doc/bounce.rst, doc/bounce_waves.svg | the bank's bounce runs at tt and ss against their limits, PAD0, IOVSS, IOVDD and the analog ground through both windows, the step's convergence check and the faults, generated by adbank/bounce_page.py |
| doc/bounce_equation.rst, doc/bounce_equation.svg | equation (3) of the report with its own values and with SG13G2 values, beside the simulated quiet spikes, generated by adbank/bounce_equation.py |
| doc/pairs.rst | drivers per supply pair: the testbench, every count tried, the time step and the second look, generated by adbank/pair.py |
| studies/pairs.toml | the record of that run, which the driver datasheets read, generated with it |
| doc/design_review.rst | the findings of the plan's review, the test that covers each, and the power-up figures |
| doc/user_guide.rst, doc/adbank_bank.svg | the bank: its order, a picture of its layout (generated by `make abut`), the guard-ring gaps and its extraction |

| Bench | Figures | Run by |
|---|---|---|
| benches/drive_std.sp | vol_v, voh_v at 4 mA, tplh_ns, tphl_ns at 2 SL | signoff |
| benches/power_out_std.sp | iovdd_ua, pad_ua, ramp_iovdd_ua | signoff, through adbank.power |
| benches/tristate_std.sp | vol_v, voh_v at 4 mA, tplh_ns, tphl_ns at 2 SL and leak_ua with EN low, of adbank_tri_std, and its enable and disable times (tpzh_ns, tpzl_ns, tphz_ns, tplz_ns) for the datasheet | signoff |
| benches/power_tri_std.sp | iovdd_ua and pad_ua of adbank_tri_std with EN low, ramp_iovdd_ua with EN high and A held at each level, and ramp_pad_ua with EN low | signoff, through adbank.power |
| benches/input.sp | vil_v, vih_v and tp_ns at 0.2 pF of adbank_in | signoff |
| benches/input_threshold.sp | the switching point, VIL and VIH of adbank_in from a DC sweep, for choosing the n/p ratio | `python -m adbank.bench`, `make threshold` |
| benches/input_bounce.sp | false_edges on Y of adbank_in with PAD held at 0.8 V and 2.0 V while its IOVSS lifts or its IOVDD drops by 0.40 V, near_edges with PAD 0.1 V short of the switching point (which must show edges), and lift_limit_v, the static IOVSS lift that turns a low PAD into a high Y | `python -m adbank.bench` |
| adbank/supply_resistance.py | pad_rail_mohm of the four supply slices on Magic's whole resistor network, each side alone, and its count of squares and cuts | `python -m adbank.supply_resistance CELL` |
| adbank/decoupling.py | the capacitance of each supply pair that a supply slice decouples, as a hand calculation from the schematic and by an AC run of the extracted netlist at tt, within 10 % (0.75 to 1.05 of the hand value for lv capacitors) | `python -m adbank.decoupling` |
| benches/bounce.sp | the bank's bounce runs: quiet spike of PAD0, analog ground, false edges on Y, rail excursions and delays, with seven outputs switching and 5 nH in every supply lead | signoff's bounce_low, bounce_high and bounce_stretch, through `python -m adbank.bounce BENCH`, which runs each bench's two cases in parallel at the corner's step (5 ps at tt, 10 ps at ss) |
| benches/bounce_sizing.sp | quiet spike, analog ground and delays of eight drivers on one lead pair | `make sizing` |
| benches/pair.sp | quiet spike, analog ground, rail excursions and delays of n drivers fed through adbank_dvdd and adbank_dvss, with the slices of each run written by adbank/pair.py | `make pairs` |
| benches/crossing.sp | crossing_rise_ps and crossing_fall_ps, the time from the final device that turns off to the one that turns on at each A edge (each gate at 0.6 V of drive), and the 10 % to 90 % times of both final gates, at 2 SL | `make sizing`, through adbank/sizing.py |
| benches/kit_drive.sp, kit_bounce.sp, kit_tristate.sp, kit_input.sp, kit_supply.sp | the comparison benches, each taking either cell through the wrapper that adbank/kit.py writes | `make kit` |

You can run any bench on a schematic yourself, which is how a new cell is tried before its layout exists:

    .venv/bin/python -m adbank.bench benches/tristate_std.sp adbank_tri_std --schematic
    .venv/bin/python -m adbank.bench benches/power_tri_std.sp adbank_tri_std --schematic
    .venv/bin/python -m adbank.power power_tri_std build/bench/power_tri_std.schematic/tt/power_tri_std.dat

The last command prints the power figures of one corner. Repeat it with ss in the path for the other.

### Timing views

Each corner has its own Liberty file, generated by adbank/liberty.py from the characterisation. You must not edit it.

| Corner | Liberty file |
|---|---|
| tt | lib/adbank_tt_1p20v_3p30v_25c.lib |
| ss | lib/adbank_ss_1p08v_3p00v_125c.lib |

adbank/characterise.py simulates the netlist that `signoff extract` writes to build/extracted/, because signoff's arcs check simulates the same one. Every driver table has 4 input slews on A (0.05, 0.2, 0.5 and 1.0 ns) by 6 loads on PAD (0.5, 5, 10, 20, 50 and 100 pF). A is driven by a straight ramp whose 20 to 80 % time is the table's slew. Delays run from 50 % of VDD on A to 50 % of IOVDD on PAD, and slews from 20 % to 80 % of IOVDD. The capacitance of A is the larger of the charges drawn from its source over a rising and a falling edge, divided by VDD.

Each ngspice process runs on one thread and covers one corner, input slew and edge over all six loads. A pilot run at the largest slew finds each load's delay and output slew. The table runs then take 40 steps in one output slew at reltol 1e-4 and stop shortly after PAD passes 80 %. The pool uses every core unless you set `make lib JOBS=2`. The run ends by printing the core-minutes that it used, about 1.2 for both corners of adbank_out_std. To check the time step after a change to a cell, run `.venv/bin/python -m adbank.characterise CELL --points 160 --out build/char/check` and compare its JSON files with those in build/char/. On the current netlist of adbank_out_std no delay or slew moves by more than 0.25 %.

adbank_tri_std has three timing groups on PAD, each over the same grid, with EN driven like A:

| Group | Related pin | Sense | Measured with |
|---|---|---|---|
| combinational | A | positive_unate | EN high |
| three_state_enable | EN | positive_unate | A at the final level of PAD, PAD held at the opposite rail by `.ic` in the operating point and let go in the transient |
| three_state_disable | EN | negative_unate | A at the level of PAD before the edge, 500 ohm from PAD to the opposite rail beside the load |

A disable delay ends when PAD has moved 10 % of IOVDD from its driven level, and its transition runs from 20 % to 80 % of the way from that level to the opposite rail. cell_rise is 0 to Z and cell_fall is 1 to Z, as Liberty defines them. Disable runs take their step from the shorter of their delay and transition. signoff's arcs check simulates the enable tables from the opposite rail as here, but it does not simulate the disable tables, so tests/test_characterise.py checks them against closed forms on an ideal stand-in (tests/cases/stub_tri_std.spice).

adbank_in has one combinational group, PAD to Y (positive_unate), over the same 4 slews on PAD by 5 loads on Y (0.002, 0.01, 0.03, 0.1 and 0.25 pF). PAD swings from IOVSS to IOVDD and Y from VSS to VDD, and delays run from 50 % of IOVDD to 50 % of VDD. PAD carries its capacitance, with the resistor, both clamps and the pad metal, taken as for A but divided by IOVDD, and is marked `is_pad`. Each table grid has its own template, named by its size and its largest load (delay_4x6_100pf, delay_4x5_0p25pf).

The capacitance of EN is taken in the same way as that of A, but from the lightest load of the enable and disable runs only, because their heavy loads allow steps too coarse to integrate the input current. PAD carries its capacitance with EN low: the larger charge drawn from a source that ramps PAD between the rails in 1 ns, over both edges and both levels of A, divided by IOVDD.

`python -m adbank.liberty build/lib` writes every cell that it finds characterised at both corners in build/char/, and refuses a cell that has only one. The Liberty header states the three-state definitions when a three-state cell is in the library.

The specify block of each Verilog model takes its delays from the typical Liberty file at 0.2 ns of input slew, and at 10 pF (2 standard loads) for a PAD output or 0.03 pF for Y. In adbank_tri_std, `(EN => PAD)` has six delays in the order 01, 10, 0z, z1, 1z and z0. 0z and 1z come from the disable tables, z1 and z0 from the enable tables, and 01 and 10 repeat z1 and z0.

The datasheet of adbank_in compares its switching point with the first inverter alone within 2 %, its PAD capacitance with the clamps, resistor, gates and extracted wiring summed from the kit's model parameters within 15 %, its delays at 0.2 pF with single-edge decks within 1 %, and the Liberty delays at its own PAD edge with its delay runs within 5 %, the tolerance of signoff's arcs check.

The generators take a cell by name, so you can run them on a cell before it joins `CELLS` in the Makefile:

```
.venv/bin/python -m adbank.characterise adbank_tri_std
.venv/bin/python -m adbank.liberty build/lib
.venv/bin/python -m adbank.verilog build/verilog adbank_tri_std
.venv/bin/python -m adbank.datasheet adbank_tri_std build/doc
```

The datasheet of adbank_tri_std adds the enable and disable times at 2 SL, with the definitions of the Liberty tables, and the PAD leakage with EN low. Its second look compares the enable and disable times each with a single-edge deck of their own within 1 %, and the leakage at ss with the final devices of the same netlist alone within 10 %.

## Open items

Everything of the specification that is not met yet is listed, with its reason, in signoff/pending.
