=============
Design review
=============

1. Method
=========

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements, the plan and the locked limits. They worked concrete cases by hand (headroom, range, stability and start-up at the worst corner, mode changes, budgets and CPU time) with a linearised hybrid-π of the PDK's VBIC npn13G2 and Q = 10 coils, and reported only faults that they could show. A second reading of the plan raised three more cases, which were checked by the shortest simulation that would show each. Changes that the first simulations forced on the plan were reviewed once more in the same way. No limit was eased.

2. Findings on the plan
=======================

The table lists each finding with its failing case, severity, fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Q1's rb, re and collector shot noise sit behind the external Cbe and reach the source scaled by (ωCbe·Rs)², 7.2 for 4 pF. NF 4.1 dB at tt and 6 dB at slow_hot against 3.5 dB.
     - high
     - Cbe of 2 pF, noise budgeted with the (ωCbe·Rs)² terms, N1 chosen at slow_hot.
     - noise bench at every corner (row nf_hg); Q1's noise listing at slow_hot in the design notes, section 2.
   * - 2
     - The gain budget left out the Miller capacitance Cμ(1 + gm·Zc) of 5 to 8 pF. S21 near 11 dB at slow_hot with 4 pF of Cbe.
     - high
     - Miller counted in the effective fT, Cbe 2 pF, Lc 5.5 nH.
     - sparam bench at every corner (row s21_hg).
   * - 3
     - With an 8 nH Lc the collector swings to 1.8 V under the -20 dBm TX tone at fast_cold, above the 1.6 V Vce limit.
     - medium
     - Lc of 5.5 nH, and the collector feed of finding 12.
     - bias_hold bench prints vce_peak_v at every corner (row vce_peak of the project's own).
   * - 4
     - The hold budget took β as 290, while the PDK gives about 2700 at fast_cold, so R1 of 1.5 kΩ holds only 0.13 to 0.35 VT. Shift 6.4 to 8 % at fast_cold against 5 %.
     - high
     - Hold factor computed with the PDK's β at every corner, R1 of 8 kΩ, α of 1.27, node B decoupled by 20 pF, fast_cold named the bias-hold corner.
     - bias_hold bench at every corner (row bias_hold); the function bench waits five restart time constants.
   * - 5
     - In low gain the off amplifier's output network loads rfout with 17 to 21 Ω near the band. Low-gain S21 -15.3 to -19.9 dB against -15 to -9 dB.
     - high
     - Series switch Mso between Cout and rfout, open in low gain and power-down.
     - sparam bench in both modes at every corner (rows s21_lg, k_lg).
   * - 6
     - Switch gates on one shared net couple rfin to rfout. K of -0.3 near 1.6 GHz in high gain at fast_cold.
     - high
     - Every switch gate has its own 10 kΩ resistor, and hg_on and lg_on are bypassed by 2 pF where they enter the attenuator.
     - sparam bench at fast_cold (row k_hg), on the extracted core once it is drawn.
   * - 7
     - S11 and S22 are near 1 at 0.1 to 0.9 GHz, so 3 fF of direct pin coupling takes K below 1.
     - medium
     - 2 kΩ shunt at rfout, pins on opposite sides of the core, 2 fF of pin coupling in the schematic's wire loads.
     - sparam bench from 0.1 GHz at every corner, on the extracted core once it is drawn.
   * - 8
     - The low-gain spread was budgeted from rppd, but it came from the MIM spread of the output network.
     - low
     - Budget revised to ±1 dB once Mso isolates the output network.
     - sparam bench at every corner (row s21_lg).
   * - 9
     - Every binding row can pass on the schematic with no layout, while the extracted core may have enough pin coupling to take K below 1 and fail DRC or LVS.
     - high
     - A second configuration, signoff/lna_core.toml of kind analog, holds DRC, LVS and the extraction of the drawn lna_core, and every binding row but IIP3 is simulated on the extracted netlist with the lumped coils. The extraction gives capacitance only, so the resistance of the loop of Cbe and Q1 is computed from the drawing (finding 19).
     - DRC, LVS and pex of lna_core in signoff/lna_core.toml; rows k_hg, k_lg, mu_hg and mu_lg on the extracted core at every corner; row cbe_loop (0.211 Ω against 0.5 Ω).
   * - 10
     - rfin has no DC path in high gain behind a duplexer that is open at DC. The base's step at the return to high gain lifts rfin through Cin, and Msi loses gate drive.
     - medium
     - 10 kΩ rppd from rfin to vss in the core (F - 1 of 0.006 at slow_hot).
     - function bench with a 20 pF series capacitor between the source and rfin; see section 3.
   * - 11
     - The 50 Ω output match was neither budgeted nor measured. An output that looks into about 10 Ω costs 2.6 dB of gain while S21 can still pass.
     - medium
     - Cout of 1 pF with Lc of 5.5 nH; S22 printed by the sparam bench and held to -8 dB at every corner.
     - sparam bench (row s22_hg of the project's own).

3. Findings on the changes
==========================

The first simulations changed the plan in two places: a collector feed resistor and a DC return at rfin. The changed circuit was then reviewed as in section 1, by hand and by short simulations of the schematic at one corner each. The table lists what was found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With Lc fed from vcc, the -20 dBm TX tone at fast_cold moved the collector current by 14 %, and by 5.4 % with a 40 Ω feed. Weak avalanche near the collector peak feeds Q1's base through R1 (design notes, section 1.1).
     - high
     - 60 Ω rppd collector feed from vcc to cfeed, bypassed by 20 pF, which drops 0.38 V. The shift is 4.1 % at fast_cold.
     - bias_hold bench at every corner (rows bias_hold and vce_peak).
   * - 13
     - A 2 pF duplexer that is open at DC, slow_cold, mode cycled from low back to high gain. Without a DC return at rfin the tone gain after the cycle was 13.6 dB against 14.4 dB with one.
     - medium
     - Finding 10's 10 kΩ return.
     - function bench, which feeds rfin through a series capacitor.
   * - 14
     - Each 20 pF bypass (node B and cfeed) was one MIM of 115 µm by 115 µm, over the PDK's largest single MIM of 5625 µm² (MIM.g), so the drawn core would fail DRC.
     - high
     - Three MIM units of 66.4 µm by 66.4 µm at each node.
     - DRC of the drawn core in signoff/lna_core.toml.
   * - 15
     - TX tone at -15 dBm, the top of the model's sweep. At fast_cold the collector current rises 7 % and Vce peaks at 1.67 V. At slow_cold Q1 saturates and the current falls 3.5 %. The hold equation alone predicts a rise at every corner.
     - medium
     - The model must carry an avalanche base-current term and a saturation limit fitted to block runs, and the datasheet must state that Vce passes 1.6 V above about -17 dBm at fast_cold. No row is at -15 dBm.
     - the model's TX sweep (``make txsweep``, model/tx_sweep.txt), recorded outside CI. The model carries the card's avalanche, not a fit, and still reads high at -15 dBm and misses the fall at slow_cold, as the datasheet states.
   * - 16
     - In power-down and low gain the clamp still sinks Iref, 0.51 mA or 0.61 mW at tt, while the plan said power-down draws only leakage.
     - low
     - The transceiver must switch Iref off in power-down; the README's pin table says so.
     - no bench; stated in the pin table.
   * - 17
     - lb_in, chk, cfeed, lna_in and lna_out had no estimated wire load. With 40, 40, 40, 20 and 20 fF, S22 at fast_cold moved from -9.8 to -9.5 dB.
     - low
     - Wire loads added, and Cout raised from 1.0 to 1.2 pF, which gives S22 of -10.8 dB at fast_cold.
     - sparam bench at every corner (row s22_hg).
   * - 18
     - The bias restart after low gain has a dead time of 114 to 153 ns, and in the schematic of the changed circuit settled within 0.1 % only 304 to 356 ns after hg rises. A wait of five R1 time constants is too short.
     - low
     - The function bench reads its window 400 ns after hg rises and judges it against the gain row only. The window does not settle within 0.1 % at fast_cold, as the datasheet's section 5 states.
     - function bench at every corner (row function), which judges the gain and not its settling.

The reviewers found sound: the Iref pin's headroom to vcc (0.19 V at slow_cold against 0.15 V), Rollett K in both modes from 10 MHz to 20 GHz (least 1.48 at 3.2 GHz at fast_cold), the Lc and cfeed resonance near 0.48 GHz, the Q2 and R2 loop (phase margin 81° at tt and 63° at fast_cold, broken at Q2's collector), the break-before-make mode decoder, and the state of about 4.5 ns in which both paths are partly on when leaving high gain (least K 1.13 at tt). The input 1 dB compression point is about -14 dBm at slow_cold, which no row bounds. IIP3, mismatch, K in power-down, supply and bond-wire impedance, and start-up from a vcc ramp were not reviewed.

4. Findings on the layout, model and logic plan
===============================================

The plan for the layout, the model and the logic was reviewed as in section 1, by hand, after the first circuit was built. Independent runs of the first circuit's benches added finding 24. The table lists what was found and what now covers each case. Findings 20 to 22 were closed once the model and the logic flow were built (section 5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The extraction gives capacitance only, so the metal and via resistance in the loop of Cbe and Q1's base and emitter is never simulated, while each ohm there adds about 0.07 to F - 1. With 4 by 4 via arrays between Metal1 and Cbe's plates the loop has about 4.8 Ω, and NF at slow_hot reaches about 3.7 dB while the extracted noise bench still prints 3.0 dB.
     - high
     - Cbe drawn directly above the Q1 row, each base and emitter with its own stack of at least 124 cuts a level, wide TopMetal1 and Metal5 bands into the plates. The layout script computes the loop from its own geometry (0.211 Ω).
     - row cbe_loop (0.5 Ω) in the analog configuration; planted fault cbe_base_vias, which draws the base stacks' cuts over a 1.6 µm piece of each strap (0.748 Ω); noise bench on the extracted core at every corner.
   * - 20
     - A fit of the whole gain_stage block counts Cbe, which the model adds again. At tt the fitted Cπ is about 2.1 pF plus 1.94 pF, the input resonance moves to about 1.76 GHz, and the model's S21 is about 3 dB low.
     - medium
     - The hybrid-π is fitted on Q1's four devices without Cbe. The model bench includes the schematic block files of Q1, the bias cell and the attenuator itself, because the extracted core names no devices, and says so.
     - model bench at every corner (row model_agreement, S21 error 0.07 to 0.12 dB).
   * - 21
     - The stock logic flow removes the delay cell as a buffer, and the PDK's Verilog gives it no delay, so no RTL test can see the order of the edges. At a change from high to low gain Msi and Mso turn off in about 7 ns while the Π turns on in about 2 ns with Q1 still biased.
     - medium
     - The function bench prints both_on_ns, the time in which an amplifier-path gate and a Π gate are both above 0.3 V. The state is shown stable rather than removed, which would need a delay of about 12 ns in the decoder. flow/keep.tcl marks the delay cell dont_touch in the PRE FLOORPLAN hook, and flow/run.sh stops when the cell is missing from the final netlist. The Icarus bench forces the delayed copy of hg to its old level for 2 ns after each change to see the order of the edges.
     - function bench (both_on_ns, 7.6 ns at tt on the extracted core); sparam_both bench with rows k_both and mu_both at every corner; logic_flow bench; planted fault lg_without_delay, caught by logic_bench.
   * - 22
     - The model's TX sweep was to fit its avalanche and saturation terms at -20 dBm, where neither occurs. At -15 dBm the collector trough reaches about 0 V at slow_cold and the peak reaches 1.6 V at fast_cold, where avalanche grows about 16 times.
     - medium
     - Avalanche is taken from the PDK's VBIC card with its own parameters at each corner, never fitted. ``make txsweep`` runs bias_hold at -25, -20 and -15 dBm at every corner beside the model's curve and flags collector peaks above 1.6 V.
     - the committed sweep table of ``make txsweep`` (fast_cold at -15 dBm flagged at 1.614 V on the transistors); row model_vce_peak on the model's collector peak at every corner.
   * - 23
     - Magic writes one device per gate finger, so the extracted core holds about 250 devices against 30 in the schematic and the transient benches slow down three to five times, while a planted circuit fault reruns its bench at every corner.
     - medium
     - The function bench keeps its 1 µs record, both circuit faults aim at the sparam bench, and the layout fault at a geometric row that runs once.
     - CI time of a clean clone, given in the README.
   * - 24
     - K above 1 is unconditional only with \|Δ\| below 1, and the rows printed K alone. In high gain at 0.1 GHz \|Δ\| is about 0.90 and μ about 1.05, the least margin of the sweep, away from where K is least.
     - medium
     - The sparam bench prints the least Edwards-Sinsky μ of each mode over 0.1 to 10 GHz.
     - rows mu_hg and mu_lg at every corner, on the extracted core (least 1.057 at slow_hot, at 0.1 GHz).

5. Findings on the model, the decoder and the datasheet
=======================================================

The model, the decoder's RTL and flow, and the datasheet's runs were read against the specification and against the transistor runs once each part worked at typical. Each finding below was shown by a run, named in the last column. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - hg_on and lg_on drive 3.4 pF and 2.5 pF, above the 1.2 pF max_capacitance of sg13g2_buf_4. The stock flow resized the drivers to buf_16 with wire buffers, so the gates that the whole-circuit benches simulate would not be the signed-off ones.
     - medium
     - The three drivers are instantiated by name and kept dont_touch like the delay cell, and the SDC sets the loads so that the slack counts them. The flow's two max-slew and two max-capacitance reports on hg_on and lg_on stand, and no row judges them.
     - logic_flow bench (setup slack 3.0 ns with the loads); flow/run.sh stops when a kept cell is missing; function bench on the generated netlist at every corner.
   * - 26
     - The transistor netlist of the decoder was typed by hand, so the gates of the whole-circuit run need not be those that the flow signed off, and a slip planted in the old netlist would not reach the RTL.
     - medium
     - flow/write_spice.py writes circuit/lna_ctrl.sp from the flow's final netlist, and a rebuilt entry compares it with a fresh build. The decoder fault bias_off_from_hg is now planted in the RTL, and its build step reruns the flow and rewrites the netlist in the copy.
     - rebuilt check of signoff/lna.toml; planted fault bias_off_from_hg, caught by row s21_hg.
   * - 27
     - A port of an .sp run carries DC through its 50 Ω, which took 0.4 mV off Q1's Vbe in the model bench, so Q1 was fitted at 6.06 mA against 6.29 mA in the whole circuit.
     - low
     - The ports' DC levels add the drop of Q1's own base and collector currents.
     - model bench at every corner (row model_agreement).
   * - 28
     - The base resistance that fits Q1's Y-parameters is lower than the one whose noise the card gives, so the model's noise figure was 0.25 to 0.6 dB below the transistors'.
     - low
     - The model takes the base noise resistance from Q1's own .noise run. The model is now 0.12 to 0.16 dB low.
     - model bench prints nf_db beside nf_transistor_db at every corner (no row).
   * - 29
     - sign-off's table marks every row of signoff/lna.toml "met on the schematic", because the coils and the decoder are SPICE netlists, while lna_core in that run is the extracted layout. A figure that took its source from that column would be named wrongly.
     - low
     - The datasheet's plot script reads the netlist that each run simulated and names the extracted core or the schematic from it. The table of electrical characteristics names the source of each row.
     - tests of datasheet/runs.py; the datasheet's captions.
   * - 30
     - The model's hold equation took the base current to rectify by the same fraction as the collector current. With the card's high-injection knee and base ideality it rectifies more, so the model's current shift was 1.5 to 2.7 times the transistors' at every corner and tone level, and at slow_hot 2.7 times at -20 dBm.
     - medium
     - The hold equation takes the knee, the base ideality, Q1's self-heating and the feed's DC drop from the card and the model bench. The model is within 18 % at -25 and -20 dBm. At -15 dBm it stays high, and at slow_cold it misses the fall that saturation causes, which is stated with the sweep.
     - the committed sweep table of ``make txsweep``; tests of each term with hand-computed values.
   * - 31
     - The model's planted fault returns Lc to vcc and is caught only at fast_cold, by the model's collector peak. Before the model measured the feed's DC resistance, the patched copy gave 1.605 V against the 1.6 V row, a margin of 5 mV.
     - low
     - The model bench measures the DC resistance from the supply to the collector in the whole circuit, and the patched copy now gives 1.648 V at fast_cold.
     - planted fault lc_to_vcc, caught by row model_vce_peak.
   * - 32
     - Once the decoder netlist was generated from the RTL, the fault bias_off_from_hg moved into the RTL, and clamp_on_hg_on, planted in the schematic of the drawn core, is not simulated. Only lc_to_vcc was left as a caught slip in a circuit.
     - low
     - A second circuit fault, coil_loss_times_q, writes the coil's series loss as ωL times Q instead of ωL over Q. clamp_on_hg_on now plants its slip in the schematic and the drawing of the core together and rebuilds the core, and its schematic-only patch is kept in the analog configuration as clamp_on_hg_on_schematic.
     - planted fault coil_loss_times_q, aimed at row s21_hg (sparam on a patched copy: -15.5 to -21.8 dB at the four corners); planted fault clamp_on_hg_on, aimed at row s21_hg (-27.6 to -28.0 dB at the four corners on a patched copy); planted fault clamp_on_hg_on_schematic, caught by LVS of lna_core.

6. Findings on the ground, ESD, routes, package and later modes
===============================================================

Independent runs of the extracted core, with the ground renamed in a copy, the ESD cells, pads and bond wires, and a TX blocker beside the two in-band tones, were followed by two readings of the plan by a reviewer who had no part in it, one after the ESD cells were drawn and one after the routes were counted. The table lists each finding. Findings marked open are kept for later work and are covered by no test yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 33
     - ngspice ties a subcircuit's node gnd to node 0, so no bench could put an impedance in the IP's ground, and a return shared by Le and the output's bypasses takes high-gain μ to 0.82 near 5.7 GHz with 0.3 nH of ground at fast_cold.
     - high
     - The ground is vss everywhere and Le returns on its own pin, vss_rf. The package bench with its K and μ rows and the ground sweep are open.
     - tests/test_ground_names.py; every bench ties vss and vss_rf to node 0. Package bench and sweep: open.
   * - 34
     - Under a -15 dBm TX tone at 1.92 GHz the bias holds the DC current (3.2 % against 11.8 % for a plain mirror at equal current), but the in-band IIP3 falls to -10.7 dBm, where the plain mirror keeps -1.3 dBm.
     - high for the technique, beyond the specification's rows
     - R1 left the base at about 3 kΩ at the tones' 10 MHz beat, against about 55 Ω from node B in the plain mirror, which cost about 2 dB of IIP3 at every TX level. A 6.8 pF capacitor across R1 now gives the base node B's impedance above a few megahertz and leaves the DC hold to R1. At -15 dBm Q1's collector saturates at every TX trough, and with the current held the clipping sets the IIP3 (about -10.5 dBm). Three attempts on it are recorded in the design notes, section 13, and the -15 dBm figures stay open in signoff/pending with their best values.
     - rows blocker_iip3 (-20 dBm, met) and blocker_iip3_stretch (-15 dBm) of the blocker bench at every corner; stretch rows bias_hold_tx15_stretch and vce_peak_tx15_stretch of the bias_hold bench at 1.92 and 1.98 GHz; ``make blocker`` (datasheet/blocker_sweep.txt and the datasheet's section 10, design beside the plain mirror).
   * - 35
     - vss_rf reaches only Le and Q1's emitter, so a discharge between vss_rf and vss passes through Q1's junctions (about 1.3 A at 2 kV HBM).
     - high
     - The emit pin carries the kit's 2 kV diodes to vss and to vcc inside the core.
     - LVS of signoff/lna_core.toml on the kit's KLayout deck, which finds the diodes; the ESD trace of layout/esd_trace.py.
   * - 36
     - Magic extracts no ESD device, and antenna diodes of the same capacitance have about 41 % of the 2 kV cell's perimeter and are modelled for reverse bias only.
     - medium
     - The kit's 2 kV cells are kept and the core is signed off on the project's own extraction (Magic's netlist with the traced ESD cells and the routes).
     - pex and lvs of signoff/lna_core.toml.
   * - 37
     - A second bias unit identical to Q2 and R2 halves Q1's current, and the noise figure at slow_hot then misses (about 3.54 dB).
     - medium
     - Open with the low-current mode, which is not built.
     - open
   * - 38
     - The model bench mapped the ground to node 0 by the literal name gnd, so after the rename the cfeed bypass would float.
     - low
     - benches/model.sh maps vss and vss_rf to node 0 and stops on a copied line that still holds an unmapped ground.
     - model bench at every corner (row model_agreement); tests/test_ground_names.py.
   * - 39
     - The whole macro cannot meet the core's area row (at least 169,200 µm² against 160,000 µm²).
     - low
     - Open with the macro, which is not drawn. core_area stays on lna_core.
     - open
   * - 40
     - The capacitance-only extraction hides the routes' resistance. With the first drawing's routes in the netlist the noise figure at slow_hot is 3.80 dB against 3.5 dB, and S21 falls from 14.1 to 11.8 dB.
     - high
     - layout/lna_core.py counts every RF route from its drawing, layout/extract.py puts each across a split of its net with the metal's temperature coefficient, and the routes were redrawn to 0.67 Ω on the input side, at most 0.79 Ω on each output route and 0.105 Ω on the vss return. The noise figure at slow_hot is 3.21 dB.
     - rows input_routes, coll_pin_route, coll_cout_route, mso_path_route and vss_return_route of signoff/lna_core.toml; every bench of signoff/lna.toml on the netlist with the routes; tests/test_layout_routes.py and tests/test_extract.py.
   * - 41
     - The ground sweep has windows, not one limit. With 0.05 nH shared by vss and vss_rf, high-gain μ is 0.973 at 5.5 GHz for vss of 0.20 to 0.45 nH at fast_cold, which a 0.25 nH grid misses.
     - medium
     - ``make ground`` sweeps the vss bond in 0.05 nH steps at four shared inductances and every corner. Three attempts at μ of 1.02 or more are recorded in the design notes, section 12.2. With R1's bypass (finding 34) the drawn design holds μ of 1.02 or more for vss bonds of 0.10 to 1.25 nH with nothing shared. With 0.05 nH shared a window remains from 0.10 to 0.55 nH (μ 0.962 at fast_cold), and above 1.25 nH the cfeed bypass resonates with the bond. The datasheet states the region with its windows.
     - ground sweep of ``make ground``, datasheet/ground_sweep.txt
   * - 42
     - With the package the IP is not stable just above 10 GHz (K 0.976 at 12.5 GHz, μ 0.987 at 12.2 GHz at fast_cold).
     - medium
     - The package bench found the IP unstable below 10 GHz as well, through the vcc bond and the ESD diodes, and node B's bypass on vss (design notes, section 1.12). With vcc and node B bypassed to vss_rf the package holds μ of 1.057 or more from 0.1 to 10 GHz and 1.015 or more from 10 to 20 GHz at every corner, printed as indicative.
     - rows package_k_hg, package_mu_hg, package_k_lg and package_mu_lg; bench package at every corner
   * - 43
     - The own extraction copied the ESD lines from the schematic, so a netlist built without sign-off could hold a diode that is not drawn.
     - low
     - layout/esd_trace.py traces every ESD cell of the GDS to its nets, and layout/extract.py adds only those.
     - tests/test_esd_trace.py (a core with the emit diode to vss deleted gives five lines; a pad with no label or a ring on the wrong rail fails); LVS of signoff/lna_core.toml.
   * - 44
     - The first look is slow and says little: make typical takes about 4.5 minutes on a fresh clone and prints one figure.
     - low
     - Open with the macro work.
     - open
   * - 45
     - The model was compared with a netlist that carries route resistance the model lacks. With the first drawing's routes the S21 error is about 2 to 2.8 dB against the 1 dB row.
     - high
     - The model reads the routes file that the layout script writes, in series in its branches and in the hold factor, at the corner's temperature.
     - model bench at every corner (row model_agreement); a test in which 1 Ω more in the Cout branch lowers S21 by about 0.1 dB.
   * - 46
     - No current meets both the low-current mode's noise row and a 6 mW power row once routes and mismatch count.
     - medium
     - Open with the low-current mode.
     - open
   * - 47
     - The core's vss return was counted nowhere: about 3 Ω and 0.2 nH from the cfeed bypass to the vss pin.
     - medium
     - The vss pin sits on the cfeed units' bottom plates on the north edge, 0.105 Ω in the netlist. Its inductance is added to every vss bond of the package bench and the ground sweep, and a 3 Ω rsil in series with the cfeed bypass damps its resonance with the bond.
     - row vss_return_route of signoff/lna_core.toml; package bench; ground sweep
   * - 48
     - The route bookkeeping had holes: the base pin's strip was not counted, the pins are 82 µm from Q1 and not under 40 µm, the metal was counted at 27 C for a row judged at 85 C, and the collector has three ends.
     - low
     - Every RF route is counted, the collector, base and emitter are split three ways at hubs, each inserted resistor carries its metal's temperature coefficient, and the datasheet gives the coils at the pins less the routes' inductance.
     - route rows of signoff/lna_core.toml; tests/test_extract.py; the datasheet's coil table.
   * - 49
     - Once the decoder is extracted from a drawn macro, a fault planted in its RTL would no longer reach the simulated netlist.
     - low
     - Open with the macro, which is not drawn. Today the decoder's netlist is rebuilt from the RTL by the fault's build step.
     - open
   * - 50
     - In the package the high-gain noise figure at slow_hot is 3.51 dB, above the 3.5 dB that the specification sets on 50 Ω ports.
     - low
     - About 0.14 dB is noise of the supply path that the vcc bypass carries onto vss_rf, found with the bypass removed (3.36 dB) in a run of the package noise deck. The capacitor across R1 (finding 34) moved the input match, and the packaged noise figure at slow_hot is now 3.19 dB. No row judges it, and the datasheet states it.
     - package bench at every corner (nf_max_db, printed)
   * - 51
     - The datasheet claimed gain settling at fast_cold that is not met, gave stale K and μ for the mode change, and omitted the start-up figure's Iref condition.
     - low
     - Corrected in the datasheet's section 5 and the README.
     - documents only
