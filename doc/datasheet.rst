=========================================================
SG13G2 receive LNA for WCDMA band I, 2.11 to 2.17 GHz
=========================================================

1. Description
==============

The LNA is hard IP for the receive path of a WCDMA band I transceiver on IHP SG13G2. One common-emitter npn13G2 stage (Q1, 32 emitters) with inductive emitter degeneration amplifies 2.11 to 2.17 GHz in high gain. In low gain the stage is biased off, two series MOS switches isolate it, and a MOS switched Π attenuator carries the signal at about -12.4 dB. The bias is a resistor-and-inductor network that acts as a predistorter. Q2 (2 emitters, base resistor R2) feeds Q1 through R1 and an RF choke with the asymmetric ballast R1·N1 = α·R2·N2 (α = 1.27), so the drop across R1 rises with the rectified base current and the operating point holds while transmitter leakage at 1.92 to 1.98 GHz arrives through the duplexer.

The drawn core (lna_core) is 440 µm by 340 µm. Its four coils are placed off the core and are specified here as lumped parts with a Q of 10 at 2.14 GHz. A mode decoder of the PDK's standard cells, synthesised from SystemVerilog through the PDK's stock OpenROAD flow, drives the switches and the bias clamp. No figure is trimmed.

Features:

- high-gain S21 of 13.4 dB or more and noise figure of 2.99 dB or less over every corner, coil losses and the drawn routes included
- IIP3 of -0.1 dBm or better in high gain, and -1.9 dBm or better beside a -20 dBm TX tone at 1.92 GHz (schematic transistors)
- collector current within 2.8 % of its quiet value under a -20 dBm TX tone at 1.95 GHz
- low-gain S21 of -12.5 to -12.6 dB, a gain step of 26.0 dB or more
- unconditionally stable from 0.1 to 10 GHz in both modes and while the mode changes, on 50 Ω ports and in the package of section 9
- 8.7 mW or less at typical over mismatch, Iref included, and power-down with the pins isolated
- -20 to 85 C

.. figure:: lna_core.png
   :width: 60 %

   The drawn core, from ``make plot`` (layout/lna_core.py, then layout/plot.py).

2. Pins
=======

The IP has the pins below. Its top level is lna in circuit/lna.sp, which holds the drawn core, the four coils and the mode decoder.

========= ========= ============================================================================
Pin       Type      Function
========= ========= ============================================================================
rfin      RF in     50 Ω input from the duplexer, DC returned to vss through 10 kΩ inside the core
rfout     RF out    50 Ω output to the mixer, 2 kΩ to vss inside the core
en        input     enable, low for power-down
hg        input     gain mode, high for high gain
iref      input     bias reference current, 0.5 mA into the pin
vcc       supply    1.14 to 1.26 V
vss       supply    ground of the core and the decoder, the only net that taps the substrate, with its pin on the core's north edge beside the cfeed bypass
vss_rf    supply    Le's ground, which node B's bypass and the damped vcc bypass share, taken to the ground plane on its own path
========= ========= ============================================================================

The drawn core has further pins for the off-core coils and the decoder, listed below.

========= ============================================================================
Pin       Connection
========= ============================================================================
lb_in     Lb to base (Cin's top plate)
base      Q1's base, to Lb and Lchk
emit      Q1's emitter, Le to vss_rf
coll      Q1's collector, Lc to cfeed
cfeed     the 60 Ω collector feed from vcc, bypassed by 20 pF in series with 3 Ω inside the core
chk       R1's end, Lchk to base
hg_on     decoder output, Msi, Mso and Mt gates through 10 kΩ each
lg_on     decoder output, Π switch gates through 10 kΩ each
bias_off  decoder output, the clamp at node B
========= ============================================================================

3. Electrical characteristics
=============================

The conditions are vcc of 1.14 to 1.26 V, -20 to 85 C, 50 Ω ports, Iref of 0.5 mA from a source with 100 kΩ in parallel, and the coils of section 5. The four corners below cover those ranges.

=========== ======== ====== ========= ================ ======
Corner      MOS      HBT    Passives  vcc              Temp
=========== ======== ====== ========= ================ ======
tt          tt       typ    typ       1.20 V           27 C
slow_cold   ss       wcs    wcs       1.14 V           -20 C
slow_hot    ss       wcs    wcs       1.14 V           85 C
fast_cold   ff       bcs    bcs       1.26 V           -20 C
=========== ======== ====== ========= ================ ======

The figures below come from ``signoff run signoff/lna.toml`` in ``.ci/run`` on a clean clone of commit 8a1b065, and were tabled by datasheet/characteristics.py from that run's values. Min and max are taken over the four corners, or over the 20 mismatch samples where a row says so, and typ is the tt figure (the median of the samples). Every row but IIP3, the blocker's IIP3 and the logic rows simulates the extracted core of lna_core with the lumped coils and the decoder's transistor netlist. The extraction gives capacitance only, and the resistance of every RF route, computed from the drawing with the metal's temperature coefficient, is inserted into that netlist by layout/extract.py. IIP3, also beside the TX tone, is judged on the schematic transistors with estimated wire loads, as the specification asks. Note that sign-off's own table marks these rows "on the schematic", because the coils and the decoder are SPICE netlists. The logic rows come from one Icarus run and one run of the stock flow, which times its own slow and fast Liberty corners. Stretch rows gate nothing.

.. include:: characteristics_lna.rst

The drawn core's own rows are computed from the drawing, not simulated, in a run of ``signoff run signoff/lna_core.toml`` in the work tree at commit 8b4e8bc, which also gave zero DRC errors and an LVS match.

.. include:: characteristics_core.rst

4. Typical curves
=================

Each curve is drawn by datasheet/curves.py from the output of the runs that ``make curves`` makes with ``signoff sim`` into build/curves. The caption of each plot names its configuration, bench and corners, and whether the run simulated the extracted core or the schematic.

.. figure:: sparam_hg.png

   High-gain S21, S11 and S22 against frequency, extracted core, four corners (``signoff sim signoff/lna.toml sparam``).

.. figure:: sparam_lg.png

   Low-gain S21, S11 and S22 against frequency, extracted core, four corners.

.. figure:: nf_hg.png

   High-gain noise figure from 1.5 to 3 GHz, extracted core, four corners (bench noise_wide of benches/curves.toml).

.. figure:: ip3_sweep.png

   Fundamental and IM3 output against the power of each of two tones at 2.135 and 2.145 GHz, schematic core at tt (bench ip3_sweep of benches/curves.toml).

.. figure:: tx_leakage.png

   In-band gain and collector current shift against the power of a TX tone at 1.92 GHz at four corners, model (lines) beside the blocker bench on the schematic core (dots), open dots outside 20 % or 0.5 points (``make txsweep``, table model/tx_sweep.txt).

5. Application circuit
======================

The core is used with four coils at its pins, each a lumped inductor with the series resistance of a Q of 10 at 2.14 GHz (circuit/coil.sp). The base, emit, coll and lb_in pins sit on the core's south edge about 82 µm from the Q1 row and 100 µm from Cin, and the routes from the pins to the devices add inductance in series with the coils. Every bench simulates each coil at its design value, which stands for the coil and its on-die routes together. The coil placed at the core's pins is the design value less the routes' straight-bar inductance, which layout/lna_core.py writes beside their resistance.

======= ================== ============ ============ ====================================================
Coil    Between            Design value At the pins  Purpose
======= ================== ============ ============ ====================================================
Lb      lb_in and base     3.0 nH       2.90 nH      input resonance with Cin and Cbe
Le      emit and vss_rf    0.6 nH       0.58 nH      50 Ω real part of the input, the whole inductance from the pin to the ground plane
Lc      cfeed and coll     5.5 nH       5.46 nH      output match with Cout, at most 6 nH for the collector swing
Lchk    chk and base       15 nH        14.95 nH     feeds the base from R1; its cold end is bypassed to node B, and its shunt is part of the input match
======= ================== ============ ============ ====================================================

Iref is a DC current of 0.5 mA into the iref pin, set by the transceiver. The pin sits at about 0.88 V at tt and 0.93 V at slow_cold. Iref must be switched off in power-down, because the bias clamp then holds node B at about 30 mV and sinks whatever Iref supplies. With Iref flowing before the ramp starts, Q1's current settles within 2 % of its final value in the start-up time of section 3, counted from the start of a 1 µs vcc ramp. Iref switched on together with the ramp settles later, because node B must charge first.

The mode pins are static controls from the transceiver's control bus and need no timing of their own beyond the table below. The decoder passes a change of hg within a few nanoseconds. After low gain or power-down Q1's bias restarts through R1 and the base capacitance. The restart begins with a dead time while node B recharges from the clamp's 30 mV, and then settles with a time constant of about 60 to 80 ns. At fast_cold the gain is not yet within 0.1 % of its settled value 400 ns after the return to high gain, nor 400 ns after en rises from power-down. An input that is open at DC adds a slower tail, because rfin's DC level steps at the restart and returns only through its own 10 kΩ to vss, with a time constant set by the coupling capacitance. At a change from high to low gain both paths conduct for 7.3 to 8.2 ns while the gates of Msi and Mso discharge, and the circuit is stable in every state of that change.

=========== ====== ====== ======= ======= ========== ====================
Mode        en     hg     hg_on   lg_on   bias_off   Supply current
=========== ====== ====== ======= ======= ========== ====================
power-down  0      x      0       0       1          leakage, Iref off
high gain   1      1      1       0       0          about 6.4 mA and Iref
low gain    1      0      0       1       1          leakage and Iref
=========== ====== ====== ======= ======= ========== ====================

Section 9 gives the ground pins, the ESD cells, the package conditions and the ground rule.

6. Model
========

The model computes the high-gain S-parameters, noise figure and IIP3 from the equations of the stage and its networks, and the collector current, gain and IIP3 under a TX leakage tone at 1.92 to 1.98 GHz from -35 to -15 dBm. Q1 is a hybrid-π (gm, rπ, Cπ, Cμ, rb, re) with Cbe, the coils with their Q = 10 losses, Cin, Cout, the collector feed, the two series switches and the pin returns, joined in one nodal admittance matrix. The noise sums the thermal noise of rb, re and the coil losses and the shot noise of the base and collector currents. IM3 follows from the degenerated exponential junction by nonlinear currents, with the bias network's impedance at the base at 10 MHz and at twice the tone, where the predistorter acts.

Its parameters come from block simulations at the same corner in the model bench of signoff/lna.toml (benches/model.sh). Q1's four npn13G2 instances are fitted without Cbe, so the model does not count Cbe twice, and Q1, the bias cell and the attenuator are simulated from their schematic block files, because the extracted core names no devices. The same bench runs the whole circuit on the extracted core at that corner and prints the model's figures beside the transistors'. The model package carries its own description of the equations and the parameter file.

The table lists the model against the transistors from ``signoff sim signoff/lna.toml model`` at each corner in the work tree at commit 42a5f76 (extracted core for the transistors), and IIP3 from the ip3 bench of the run of section 3 (schematic). Row model_agreement holds the S21 difference to 1 dB at every corner. The noise figure and IIP3 are printed beside the transistors' figures and judged by no row.

=========================== ======== ========= ======== =========
Figure                      tt       slow_cold slow_hot fast_cold
=========================== ======== ========= ======== =========
S21 error (dB)              0.06     0.06      0.05     0.05
S21, model (dB)             15.03    14.82     13.50    16.25
S21, transistors (dB)       14.97    14.76     13.45    16.20
S11 worst, model (dB)       -21.6    -24.6     -18.1    -18.2
S11 worst, transistors (dB) -16.1    -19.1     -16.3    -14.1
NF worst, model (dB)        1.96     1.98      2.83     1.37
NF worst, transistors (dB)  2.11     2.11      2.99     1.51
IIP3, model (dBm)           2.8      2.5       2.0      2.8
IIP3, transistors (dBm)     1.1      0.7       -0.1     1.6
=========================== ======== ========= ======== =========

The model reads the drawn routes from the same file that the netlist's resistors come from. Its noise figure is 0.13 to 0.16 dB below the transistors', and its IIP3 is 1.2 to 2.1 dB above. Its S11 nulls are 1.8 to 5.6 dB deeper than the transistors', where \|S11\| is below 0.2 and small differences in the input network move the null. The IM3 of the model leaves out Q1's self-heating at 10 MHz and the nonlinearity of Cμ.

Under the TX tone the model solves the hold by harmonic balance of the card's junction branches (knee, base current, forward base-collector current, substrate current, avalanche and quasi-saturation), with the two in-band tones as one carrier whose amplitude follows their beat, and it gives the current shift, the collector peak, the in-band gain and the IIP3. ``make txsweep`` runs the model bench on the schematic core with its wire loads and no routes at every corner, compares it with the design's points of the blocker sweep (section 10) and writes model/tx_sweep.txt, flagging every point outside 20 % or 0.5 points of the bench's shift. The table gives the shift in % at 1.92 GHz (model / blocker bench), from the run in the work tree at commit ad963d7.

=========== ================= ================= ================= ================= =================
Corner      -35 dBm           -30 dBm           -25 dBm           -20 dBm           -15 dBm
=========== ================= ================= ================= ================= =================
tt          0.26 / 0.25       0.37 / 0.35       0.71 / 0.68       1.85 / 1.78       1.06 / -0.72
slow_cold   0.18 / 0.17       0.25 / 0.23       0.48 / 0.45       1.21 / 1.11       -2.05 / -4.57
slow_hot    0.07 / 0.06       0.09 / 0.09       0.18 / 0.17       0.45 / 0.42       -1.35 / -1.81
fast_cold   0.67 / 0.64       0.94 / 0.91       1.85 / 1.80       4.96 / 4.84       7.45 / 3.25
=========== ================= ================= ================= ================= =================

The model meets the rule at 51 of the 60 points, every point from -35 to -20 dBm included. It misses at -15 dBm at tt, slow_cold and fast_cold, at each of the three frequencies, where Q1 saturates and the bench carries the simulator's step-dependent base current (section 10). Before R1's bypass, copies of the bench with the card's epi charge removed gave +1.85 % at tt, -1.21 % at slow_cold and +8.15 % at fast_cold at -15 dBm and 1.92 GHz, against the model's +1.89, -1.01 and +8.24 %. The in-band gain is within 0.15 dB of the bench's, and the IIP3 within 1.4 dB at -15 dBm and 1.7 to 1.9 dB high without TX. The model's README gives the equations and the attempts.

7. Mode decoder
===============

The mode decoder (lna_ctrl) is combinational logic of the PDK's standard cells, written as SystemVerilog in rtl/lna_ctrl.sv. A path is enabled only while hg and a delayed copy of it agree, so a change of hg drops the old path at once and raises the new one a delay later. The delay is one sg13g2_dlygate4sd3_1, and the three output drivers (sg13g2_buf_4 on hg_on and lg_on, sg13g2_buf_2 on bias_off) are instantiated by name as well, because their loads are analog: 3.4 pF of bypass and gate on hg_on and 2.5 pF on lg_on.

The stock OpenROAD flow of the PDK places and routes the decoder in a 140 µm by 140 µm block (``make logic``, flow/run.sh). It times the decoder against a 50 MHz virtual clock of the transceiver's control bus with 30 % input and output delays, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The delay cell and the drivers are marked dont_touch before the floorplan, where the flow would otherwise remove the delay cell as a buffer, and the script stops if any of them is missing from the final netlist. flow/write_spice.py writes circuit/lna_ctrl.sp, the transistor netlist that every whole-circuit bench simulates, from the flow's final netlist. The final netlist holds eight logic cells. The fill cells of the layout carry no devices and are left out of the SPICE netlist.

The table lists the figures of the decoder from the logic_bench and logic_flow benches of the same run.

==================================== ========== ========== ==============================
Figure                               Value      Limit      Source
==================================== ========== ========== ==============================
Bench failures                       0          0          RTL, Icarus, 50 checks
Unknown outputs after reset          0          0          RTL, Icarus
Setup slack, slow and fast corners   3.00 ns    ≥ 0 ns     stock flow, with the pin loads
Hold slack, slow and fast corners    12.09 ns   ≥ 0 ns     stock flow
Violations after detailed routing    0          0          stock flow
==================================== ========== ========== ==============================

The testbench compares the RTL with a separate model of the truth table over every change between the five input states (en low with hg low, high or unknown, and en high with hg low or high), checks that no path is enabled together with the other while Q1 is biased, and drives en low with hg unknown and then floating at power-up. The PDK's Verilog gives the delay cell no delay, so the bench holds the delayed copy at its old level for 2 ns after each change of hg. The order of the edges at the switches is a property of the transistors and is measured by the function bench (section 5). The flow reports two max-slew and two max-capacitance violations on hg_on and lg_on, because their loads exceed the Liberty limits of buf_4. No row judges them, and the edges at the switch gates, which the 10 kΩ gate resistors set, are simulated at every corner.

8. Views for the integrator
===========================

``make touchstone`` writes Touchstone files of both modes at every corner from the extracted core's S-parameter runs, and the high-gain noise figure beside them, into build/touchstone (not kept in the repository). The files are lna_hg_CORNER.s2p and lna_lg_CORNER.s2p (0.1 to 10 GHz, 991 points, 50 Ω, real and imaginary parts) and lna_hg_CORNER_nf.csv (frequency in Hz and noise figure in dB from 1.5 to 3 GHz). The S-parameters come from the sign-off sparam bench, the noise figure from the wider noise_wide bench of benches/curves.toml. datasheet/touchstone.py reads every file back and compares its S21 at 2.14 GHz with the figure that the bench printed.

9. Integration
==============

9.1 Grounds, ESD and supply
---------------------------

The IP has two ground pins. vss is the ground of the core and the decoder and the only net that taps the substrate. vss_rf is Le's ground. Le returns to it, and so do node B's 20 pF bypass and a vcc bypass of 2.7 pF in series with 5.7 Ω inside the core, so that the base's bias and the supply are quiet against Q1's emitter. vss_rf must reach the ground plane on its own path, because inductance shared with vss carries the collector's bypass current into Le's return (section 9.3). The cfeed bypass returns to vss through 3 Ω, which damps its resonance with the vss bond.

The RF pins and emit carry the kit's 2 kV diodes inside the core, one to vcc (diodevdd_2kv) and one to vss (diodevss_2kv) at each pin. The diodes to vcc need the chip's rail clamp between vcc and vss, which the integrator provides. The mode pins and iref are driven on chip and have no diodes.

9.2 Package conditions
----------------------

The IP is signed off in the package below (benches/package.inc), in which Le's coil is 0.3 nH and the vss_rf bond gives the rest of Le's 0.6 nH. The rows package_k_hg, package_mu_hg, package_k_lg and package_mu_lg hold K and μ at 1 or more from 0.1 to 10 GHz in both modes at every corner.

============ ================================================================
Pin          Condition
============ ================================================================
rfin, rfout  60 fF pad to the die's vss, then a 1 nH, 0.1 Ω bond wire to the 50 Ω port
vss          0.5 nH, 0.05 Ω bond to the ground plane, plus the drawn return (0.010 nH)
vss_rf       0.3 nH, 0.03 Ω bond of its own to the ground plane
vcc          1 nH, 0.1 Ω bond to the supply
============ ================================================================

The table lists the figures in that package from ``signoff run signoff/lna.toml --only spec`` in the work tree at commit 1f11f5f (extracted core with routes, bench package). S21 is at 2.14 GHz, S11, S22 and NF are the worst over 2.11 to 2.17 GHz, and K and μ are the least in high gain over the span named. The figures from 10 to 20 GHz are indicative only, because the coil models have no self-resonance and their Q rises with frequency.

=========== ========= ========== ========== ========= ============ ============ ============ ============
Corner      S21 (dB)  S11 (dB)   S22 (dB)   NF (dB)   K 0.1-10     μ 0.1-10     K 10-20      μ 10-20
=========== ========= ========== ========== ========= ============ ============ ============ ============
tt          13.82     -13.05     -18.16     2.30      1.36         1.062        1.049        1.016
slow_cold   13.61     -13.93     -15.77     2.35      1.42         1.058        1.052        1.016
slow_hot    12.54     -12.21     -14.75     3.19      1.57         1.057        1.048        1.016
fast_cold   14.87     -13.17     -23.85     1.70      1.17         1.064        1.052        1.015
=========== ========= ========== ========== ========= ============ ============ ============ ============

In low gain K is 8.0 and μ 1.36 or more from 0.1 to 10 GHz, and K 1.39 and μ 1.046 or more from 10 to 20 GHz. In the package the noise figure at slow_hot is 3.19 dB, against 2.99 dB on 50 Ω ports at the pins, where the specification judges it. About 0.14 dB of the rise is noise of the supply path that the vcc bypass carries onto vss_rf.

9.3 Ground rule
---------------

The table gives the vss bond, the integrator's inductance from the vss pad to the ground plane, for which high-gain μ stays at 1 or more from 0.1 to 10 GHz at every corner, for each inductance that vss and vss_rf share before the plane. It comes from ``make ground`` (datasheet/ground_sweep.txt, extracted core with routes in the package, 0.05 nH steps, in the work tree at commit 1f11f5f). Low gain keeps μ of 1.25 or more at every point.

============== ============================================= ==============================================
Shared (nH)    vss bond with μ ≥ 1                           vss bond with μ ≥ 1.02
============== ============================================= ==============================================
0              0 to 1.25 nH                                  0.10 to 1.25 nH
0.05           0 to 0.05 nH and 0.60 to 1.25 nH              0.65 to 1.25 nH
0.10           0.80 to 1.25 nH                               0.85 to 1.25 nH
0.20           1.00 to 1.30 nH                               1.05 to 1.25 nH
============== ============================================= ==============================================

The rule for the integrator is therefore a vss bond of 0.10 to 1.25 nH with no inductance shared with vss_rf. Every edge of the table is set at fast_cold. Above 1.25 nH the cfeed bypass resonates with the vss bond near 1.1 GHz. With shared inductance a window opens near 4 to 5 GHz for short vss bonds, where the shared part carries the collector's bypass current into Le's return.

.. figure:: ground_sweep.png

   Least high-gain μ over the four corners against the vss bond, one line for each shared inductance (``make ground``, extracted core with routes in the package).

10. Operation beside the TX leakage
===================================

The bias holds Q1's mean current while TX leakage at 1.92 to 1.98 GHz arrives through the duplexer, and a 6.8 pF capacitor across R1 gives the base node B's low impedance at the beat of in-band signals. The rows of section 3 judge the IIP3 of two -30 dBm tones at 2.135 and 2.145 GHz beside a TX tone at 1.92 GHz (schematic transistors, -1.8 dBm or better at -20 dBm), and the current shift and collector peak at -20 dBm (extracted core). The integrator should keep the TX leakage at the LNA's input at -20 dBm or below.

``make blocker`` runs the blocker bench at the four corners, at 1.92, 1.95 and 1.98 GHz and at -35 to -15 dBm, for the design and for a plain mirror, the same circuit with R1 and R2 shorted and Iref set to 0.4735 mA for the same quiet current at tt (datasheet/blocker_sweep.txt, schematic core with its estimated wire loads, circuit of commit 1f11f5f). The figure shows the IIP3, the gain of the in-band tones and the supply current's shift at 1.92 GHz. The table gives the IIP3 at 1.92 GHz, design against plain mirror, and the shift at -20 dBm.

=========== =============== =============== =============== =============== =============== =====================
Corner      no TX (dBm)     -30 dBm (dBm)   -20 dBm (dBm)   -15 dBm (dBm)   Shift -20 dBm   Shift -15 dBm
=========== =============== =============== =============== =============== =============== =====================
tt          1.10 / 2.52     1.00 / 2.36     -1.00 / -0.90   -10.63 / -4.82  1.8 / 5.3 %     -0.7 / 11.2 %
slow_cold   0.73 / 1.81     0.60 / 1.67     -1.83 / -2.19   -10.05 / 1.12   1.1 / 4.6 %     -4.6 / 8.6 %
slow_hot    -0.10 / 1.71    -0.39 / 1.08    -1.44 / -1.11   -9.68 / -6.19   0.4 / 3.9 %     -1.8 / 8.3 %
fast_cold   1.60 / 2.32     1.58 / 2.28     -0.78 / -0.49   -10.52 / -3.32  4.8 / 7.2 %     3.2 / 15.5 %
=========== =============== =============== =============== =============== =============== =====================

The design holds the current where the plain mirror does not: at -20 dBm the plain mirror's current rises by up to 7.2 % at fast_cold, beyond the specification's 5 %, and at -15 dBm by up to 15.5 %. The design's IIP3 is at least the plain mirror's at 3 of the 60 points with TX (slow_cold at -20 dBm). Up to -20 dBm it lies 0.1 to 1.7 dB below, because R1 with its bypass still leaves the base at about 1.3 kΩ at the tones' 10 MHz beat, where node B gives the plain mirror about 55 Ω. Beside a -15 dBm TX tone Q1's collector saturates at every TX trough, the held current is pulled down, and the IIP3 falls to -9.7 to -10.8 dBm, where the plain mirror, whose current rises, keeps -7.2 to +2.4 dBm. The gain of the in-band tones stays within 0.45 dB of the plain mirror's everywhere, and is the higher one at -15 dBm. The design notes give the mechanism and the attempts, and the -15 dBm figures are open.

The shifts at -15 dBm carry an error of the simulator: where Q1 saturates, ngspice's VBIC draws a base current that grows as the time step shrinks, and through R1 it lowers the current. With the card's epi charge removed in a copy, the -15 dBm point at tt and 1.92 GHz reads +0.97 % in place of -0.72 %, and its IIP3 -10.24 dBm in place of -10.63 dBm. The points at -20 dBm and below do not saturate.

.. figure:: blocker_sweep.png

   IIP3, in-band gain and supply current shift against the TX tone at 1.92 GHz, design (solid) and plain mirror (dashed), four corners, with tt shaded over 1.92 to 1.98 GHz (``make blocker``, schematic core).
