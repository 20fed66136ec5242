============
Design notes
============

1. Design failures
==================

Each failure met while the first-cut circuit was brought up is listed with its cause and fix. Figures are from ngspice runs of the schematic transistors.

1.1 Collector current walked under the TX tone at fast_cold
-----------------------------------------------------------

With Lc fed straight from vcc, the -20 dBm tone at 1.95 GHz raised the collector current by 14 % at fast_cold in a first sizing deck, and the collector reached 1.66 V peak. A larger R1 made it worse (19 % with 16 kΩ) and a smaller R1 better, which the hold factor of the rectified base current alone does not explain. The base voltage rose under the tone while the current through R1 fell, so current was entering the base from the collector. At fast_cold β is about 2700 and the base current only about 2.4 µA, so weak avalanche at the collector-base junction near the peak is a large share of it, and R1 turns that current into a Vbe rise.

The fix lowers the collector's DC level. A collector feed Rc of rppd from vcc to cfeed, bypassed by 20 pF, drops about 0.38 V at 6.4 mA. With the whole circuit on the bias_hold bench at fast_cold the shift was 5.4 % with 40 Ω and 4.1 % with 60 Ω (Vce peak 1.33 V), and 3.6 % with 80 Ω. 60 Ω was kept because 80 Ω leaves Vce near 0.63 V at slow_cold. With Cout later raised to 1.2 pF (section 1.3) the shift at fast_cold is 3.7 %. Varying R1 from 5 to 12 kΩ with 40 Ω of feed left the shift at 5.4 %.

1.2 A larger Cbe fails the noise figure
---------------------------------------

Raising Cbe from 2.0 to 2.4 pF cut the fast_cold shift to 3.5 %, but the noise figure at slow_hot rose from 2.97 to 3.65 dB against the 3.5 dB limit. Cbe stays at 2 pF.

1.3 Output match with Cout of 0.5 pF
------------------------------------

With Lc at 5.5 nH and Cout at 0.5 pF the output looked into about 10 Ω and S22 was -3.3 dB at tt, while S21 still passed. A series Cout of 1 pF gave S22 of -10.9 dB at tt and -9.1 dB at fast_cold, and -8.8 dB once wire loads were estimated on every RF net. Cout was swept from 0.8 to 1.4 pF on the sparam bench at tt, slow_hot, slow_cold and fast_cold. 1.2 pF gives the best worst case, -10.8 dB at fast_cold, and also the best S11. S22 is a row of the project's own at -8 dB.

1.4 Standard-cell netlist not found by sign-off
-----------------------------------------------

A bare ``.include sg13g2_stdcell.spice`` in lna_ctrl works in ngspice through the PDK's source path, but sign-off reads a cell's schematic itself and could not find the file. The include names the file under $PDK_ROOT.

1.5 No Touchstone output from .sp
---------------------------------

ngspice's ``wrs2p`` stops with "No Rbase vector given" after a plain ``sp`` analysis. The S-parameter bench writes the four complex S vectors with ``wrdata`` instead.

1.6 One MIM for each 20 pF bypass
---------------------------------

The 20 pF bypasses at node B and cfeed were each drawn in the netlist as one cap_cmim of 115 µm by 115 µm. The PDK allows at most 5625 µm² for one MIM (MIM.g), so each is now three units of 66.4 µm by 66.4 µm.

1.7 No DC return at rfin
------------------------

Behind a 2 pF series capacitor standing in for a duplexer that is open at DC, the function bench at slow_cold gave a tone gain of 13.6 dB after the mode cycle without a DC return at rfin, and 14.4 dB with the 10 kΩ return. The step of the base at the return to high gain lifts rfin through Cin, and Msi loses part of its gate drive.

1.8 A ground pin named gnd
--------------------------

ngspice takes a node named gnd as node 0 inside every subcircuit, so the gnd port of lna, lna_core and lna_ctrl was tied to the bench ground whatever a bench connected to it. No bench could put an impedance in the IP's ground, and the stability rows held only against an ideal ground. The ground is now vss in every circuit, bench, layout label and generated netlist, Le returns on a pin of its own (vss_rf), and tests/test_ground_names.py fails on any node gnd in a netlist of the IP, and on a node 0 inside a subcircuit. The model bench maps vss to node 0 in the decks it writes and stops when a copied line still holds an unmapped ground. The rename left the sparam, noise and model figures at tt unchanged (S21 15.505 dB, NF 2.140 dB, model error 0.037 dB, from ``signoff sim`` on the extracted core).

1.9 Route resistance hidden by the capacitance-only extraction
--------------------------------------------------------------

Magic's extraction gives capacitance only, and the first drawing of the core was signed off on it with a high-gain noise figure of 3.07 dB at slow_hot. Once the layout script counted the metal and cut resistance of every RF route from the boxes and cut arrays that it draws (section 8.5), and layout/extract.py put each route across a split of its net, the same drawing gave a noise figure of 3.80 dB at slow_hot against the specification's 3.5 dB, S21 of 11.76 dB instead of 14.1 dB, and a gain step of 24.39 dB (``signoff sim signoff/lna.toml noise`` and ``sparam --corner slow_hot`` on the extracted core with routes, commit 9b14cb3). The table lists the routes of that drawing at 27 C.

=========================================== ========== ================================================
Route                                       Ω at 27 C  Main part
=========================================== ========== ================================================
rfin pin to Msi's drains (rfin)             1.669      1 µm Metal3 link from the trunk, bar fed from one end
Msi's sources to Cin (lna_in)               0.674      1 µm source bar fed from one point, 8 µm Metal3 link
Cin to the lb_in pin (lb_in)                0.182      10 µm TopMetal1, 100 µm long
base pin to Q1's bases (base, base_q1)      0.527      4 µm TopMetal1 strip, 85 µm long
emit pin to Q1's emitters (emit, emit_q1)   1.586      6 µm Metal5 strip, 82 µm long, and the 2 µm strap
coll pin to Q1's collectors                 1.302      6 µm Metal3 strip, 77 µm long
Q1's collectors to Cout                     3.851      3.9 µm Metal3 bus, 140 µm long
Cout through Mso to rfout                   3.449      8 µm Metal3 link, 117 µm long, and Mso's bars
cfeed and node-B bypasses to vss            2.998      2.2 µm strip, spines, straps and the 4 µm ring
=========================================== ========== ================================================

The input routes came to 4.64 Ω against a budget of 1.2 Ω. Each ohm there costs about 0.1 dB of noise figure at slow_hot, and each ohm on the output side about 0.1 dB of S21. The core was redrawn route by route to the budget (section 8.5). The emitter and base pins became a 94 µm Metal5 sheet under the row and a 29 µm TopMetal1 strip, the switches' drain and source bars were deepened to 2 µm with a Metal2 to Metal5 drain bus and Metal3 to Metal5 source sheets, the collector got a wide bus that is joined to the devices' narrow bus by Metal4 patches, and the vss pin moved beside the cfeed units on the north edge. The redrawn core gives 3.21 dB at slow_hot.

1.10 Metal wider than 30 µm
---------------------------

The first sheets of the redraw were drawn whole, up to 94 µm wide, and DRC reported Slt.c on Metal3 to TopMetal1, since a line wider than 30 µm needs slits. Every wide sheet is now drawn as strips of at most 24 µm with 1 µm gaps, joined at one end. The collector bus also broke M3.f once it was wider than 5 µm, because it ran 0.17 µm from the emitter stacks, so the narrow bus stays under the devices and the wide bus runs below it.

1.11 Clamp fault planted in the schematic alone
-----------------------------------------------

The planted fault clamp_on_hg_on first rewired the bias clamp to hg_on in circuit/lna_core.sp alone. Once the benches simulated the extracted core, that patch never reached the netlist that they run. The layout still held the clamp on bias_off, no row failed, and signoff/pending listed the fault as missed. A designer who made this slip would draw it as well, so the fault now also changes draw_clamp in layout/lna_core.py and its build reruns ``make layout``. A Metal4 run drops from the clamp's gate stack onto the hg_on bus, and the bias_off pin is left alone in its channel. With the patch, the extracted core holds the clamp's gate on hg_on, and the fault's run of row s21_hg gives a high-gain S21 of -27.6 to -28.0 dB at the four corners against its 11 dB. The schematic-only patch is kept as clamp_on_hg_on_schematic in signoff/lna_core.toml, where LVS finds the clamp on bias_off in the layout and on hg_on in the schematic. The same slip is also planted in the decoder's bias_off driver (bias_off_from_hg).

Note that sign-off's LVS of a copy with the drawn fault fails, because the kit's deck writes no net for the bias_off pin once no device touches it, and sign-off then reports that port as unlabelled. On the same copy, Magic's match against the schematic without its ESD cells (layout/magic.toml, as ``make layout`` runs it) passes with 46 devices and 14 ports.

1.12 The IP unstable in its package
-----------------------------------

The package bench (section 12) puts pads, 1 nH bond wires on the RF pins, 0.5 nH on vss, 0.3 nH on vss_rf and 1 nH on vcc around the extracted core. On the core of commit d2d7c7f it found high gain unstable at every corner: K 0.89 and μ 0.035 at 10 GHz at tt with \|S11\| up to 1.46 near 10.7 GHz, K 0.72 at 4.2 GHz and μ -0.16 at fast_cold, μ 0.79 at slow_hot and 0.20 at slow_cold (``signoff sim signoff/lna.toml package``). Low gain held (K 1.64, μ 1.38 or more).

Runs of the package deck on that netlist with single device lines edited, at tt and fast_cold, found two causes. Behind its bond, vcc had no bypass on the die, so it floated at RF, and the 2 kV diodes from emit, rfin and rfout to vcc (about 30 fF each) closed a loop from the output to the input. With vcc ideal the package was stable (K 1.16 at 3.9 GHz at tt). Removing both emit diodes also cured the loop near 11 GHz, but 64 fF from emit to an ideal ground in their place did not (μ -0.30 at 11.1 GHz). With vcc bypassed to vss_rf as below, that loop was gone with the diodes in place (K 1.17 at fast_cold). A vcc bypass to vss made things worse (K 0.34 at 4.4 GHz at fast_cold), because vss carries the collector's bypass current through its own bond. The second cause was node B's 20 pF bypass on vss, which let that current reach Q1's base through Lchk. With node B's bypass on an ideal ground, tt held K 1.08 and μ 1.03.

The fix gives the core a vss_rf pin, Le's ground, and returns two things to it: node B's 20 pF bypass, and a new vcc bypass of 2.7 pF in series with a 5.7 Ω rsil resistor, which damps the bond's resonance near 3 GHz. A 20 pF vcc bypass held the nominal package too, but its resonance with the bond near 1.1 GHz took μ to 0.54 with a vss bond of 0.8 nH and more, so the small one was kept. The emit diodes stay. With the drawn fix, the package bench gives K 1.25 and μ 1.055 at fast_cold, and μ 1.015 or more from 10 to 20 GHz (``signoff sim signoff/lna.toml package --corner fast_cold``, extracted core). Section 12 gives the attempts on the ground sweep that followed.

1.13 In-band IIP3 lost under the TX blocker
--------------------------------------------

The bias held Q1's current under the TX tone, but the in-band IIP3 fell further than that of a plain mirror at equal current. With two -30 dBm tones at 2.135 and 2.145 GHz beside a -15 dBm TX tone at 1.92 GHz, the IIP3 at tt was -10.8 dBm against -5.1 dBm for the mirror with R1 and R2 shorted, and even without TX it was +0.4 against +2.5 dBm (blocker bench, schematic). Two causes were found, one at every TX level and one at -15 dBm, and section 13 gives the runs. R1 left the base at about 3 kΩ at the tones' 10 MHz beat, where node B offers the plain mirror about 55 Ω, so the rectified beat swung Vbe across R1. A 6.8 pF MIM across R1 now bypasses it above a few megahertz. At -15 dBm Q1's collector saturates at every TX trough, and this stays open (section 13.3).

1.14 Mean current in saturation set by the time step
----------------------------------------------------

When Q1 saturates, ngspice's VBIC draws a mean base current that grows as 1/h with the largest time step h, with no limit as h shrinks. Q1 alone, driven at 1.92 GHz into saturation (Vbe 0.805 V + 20 mV, Vce 0.30 V ± 0.25 V), drew 10.7 µA at 5 ps and 43.5 µA at 0.1 ps, which is 9.97 µA + 3.47 µA·ps/h, and 9.97 µA at 0.5 ps with the card's qco (the Kull epi charge) set to 0 in a copy of the card. Through R1 the excess lowers Q1's current. On the blocker bench at tt and -15 dBm the shift is +0.19 % as the bench runs and +1.85 % with qco = 0, while at -20 dBm, where the trough stays near 0.19 V, both give +1.64 %. With R1's bypass the -15 dBm point at tt gave -0.72, -0.72 and -0.96 % with steps of at most 10, 5 and 2.5 ps, and its IIP3 -10.69, -10.63 and -10.62 dBm. With qco = 0 it gives +0.97 % and -10.24 dBm, so the error moves the IIP3 at -15 dBm by about 0.4 dB. There is no fix in the kit or the simulator here. The shifts at -15 dBm are read with this error, the benches keep the kit's card, and the model (section 9.4) is compared with both.

2. Noise contributions of Q1 at slow_hot
========================================

The table lists the shares of F - 1 at 2.14 GHz in high gain at slow_hot. They come from an ngspice ``.noise`` run of the whole circuit with one summary point (``noise v(rfout) vs lin 1 2.14g 2.14g 1``), a noiseless 50 Ω source and load, and every device's noise parts grouped by source. F - 1 is 0.981 (NF 2.97 dB), and the parts add up to the total output noise.

============================== =========
Source                         F - 1
============================== =========
Q1 collector shot noise        0.258
Q1 rbi, intrinsic base         0.183
Q1 rbp, parasitic base         0.115
Q1 rb, extrinsic base          0.082
Q1 emitter resistance          0.076
Q1 base shot noise             0.032
Lb at Q = 10                   0.111
Msi                            0.052
Le                             0.021
Lc                             0.015
R1                             0.011
Msi gate resistor              0.006
rfin DC return, 10 kΩ          0.006
Cbe series resistance          0.004
============================== =========

The base resistance terms add up to 0.38, close to the 0.40 budgeted, and Lb at 3 nH takes about twice its budget. An rppd resistor was checked once with ``.noise`` and gave 4kTR, so the OSDI resistor models are not silent.

3. Stability factor μ
=====================

K above 1 means unconditional stability only together with \|Δ\| below 1, so the sparam bench also prints the least Edwards-Sinsky μ of each mode over 0.1 to 10 GHz (mu_hg_min, mu_lg_min), held above 1 by the rows mu_hg and mu_lg. scikit-rf gives K but no μ, so μ is computed from its definition. In high gain the least μ sits at 0.1 GHz, the lower edge of the sweep, where S11 and S22 are near 1 and the pins' isolation sets the margin. The table lists the figures of ``signoff sim signoff/lna.toml sparam --corner CORNER`` on the schematic.

========== =========== ========= =========== =========
Corner     μ high gain at (GHz)  μ low gain  at (GHz)
========== =========== ========= =========== =========
tt         1.062       0.1       2.49        10
slow_cold  1.057       0.1       2.39        10
slow_hot   1.057       0.1       2.32        10
fast_cold  1.068       0.1       2.64        10
========== =========== ========= =========== =========

The high-gain margin of about 0.06 is thin, and it rests on the pin coupling that only the extracted core will show.

4. Bias loop and start-up
=========================

4.1 Return ratio of the Q2 and R2 loop
--------------------------------------

The loop runs from node B through R2 to Q2's base and back through Q2's collector to node B. It closes inside the bias cell, because Q2's collector and R2's top are the same net (the iref pin). No pin of the cell cuts it, and a series source between the Iref source and the pin measures only the pin's impedance against the 100 kΩ of the Iref source, not the loop. The sign-off tool supplies the cell and drops a deck's own copy, so no probe source can be placed inside it.

The bias_loop bench therefore injects two AC currents, breaking no DC path: one into node B at the iref pin, and one into Q2's base, reached from the top level as ``xdut.xcore.xbias.nb2``. The four voltages give the admittance matrix of the two nodes with every other node eliminated. Only R2 and Q2 join the nodes and R2 is reciprocal, so the non-reciprocal part of the matrix is Q2's transconductance. The post step (``measure.loop``) removes it, and the return ratio is the transconductance times the transfer impedance of the passive rest from node B to the base. The whole circuit is simulated, so node B carries R1, Lchk and Q1 as its real load.

As a one-off check, scratch copies of the tt and fast_cold decks were cut between R2 and Q2's base, with a series voltage source and a current source, for Middlebrook's double-injection loop gain. It differs from the return ratio of Q2 by its definition. With R2 still one bent resistor, it gave 34.5 dB and 82.9° at tt against 37.5 dB and 86.2° for the return ratio, and 45.4 dB and 69.4° at fast_cold against 50.0 dB and 71.8°. Only the return ratio is a bench, so about 3° should be taken off its margin for a cut at Q2's base.

The table lists the figures of ``signoff sim signoff/lna.toml bias_loop --corner CORNER`` on the schematic, with R2 drawn as four straight segments. Row bias_loop_margin holds the phase margin to 45° or more.

========== ================ ================== ==================
Corner     DC return (dB)   Phase margin (°)   Unity gain (MHz)
========== ================ ================== ==================
tt         37.5             83.5               37
slow_cold  36.2             85.9               30
slow_hot   28.3             90.8               15
fast_cold  50.0             68.1               76
========== ================ ================== ==================

fast_cold has the least margin, because β and the loop gain are highest there while the 20 pF at node B sets the dominant pole. Redrawing R2 as four segments took 2.7° (tt) and 3.7° (fast_cold) off the margin. Note that the injection at Q2's base needs the net nb2 by name. On an extracted core it must keep that name or a label, or the bench must be pointed at the extracted net.

4.2 Start-up
------------

The startup bench ramps the rail from 0 to vdd over 1 µs in high gain, with en and hg following the rail through 1 kΩ. The transceiver keeps its own reference up while it switches the LNA rail on, so Iref is present from the start at its full 0.5 mA. Q1's current is read in Lc, and the figure settle_us is the time from the start of the ramp until that current stays within 2 % of its mean over 2.5 to 3 µs. Row startup bounds it to 2 µs, the ramp and two bias restarts of about 0.4 µs each.

With Iref present, node B and Q1's base are already biased when the rail starts, and Q1's current follows the collector headroom. It is within 2 % of its final value while the rail is still near 0.6 V, and the mode decoder's clamp, whose outputs come up with the rail, does not hold node B down long enough to show. The table lists the figures of ``signoff sim signoff/lna.toml startup --corner CORNER`` on the schematic.

========== ================= ===================
Corner     Settling (µs)     Final current (mA)
========== ================= ===================
tt         0.52              6.29
slow_cold  0.63              6.20
slow_hot   0.56              6.09
fast_cold  0.52              6.37
========== ================= ===================

A transceiver that raises Iref only after the rail would see the bias restart of the function bench instead (design review, finding 18), about 0.35 µs after Iref arrives.

5. Both paths at a change of mode
=================================

At a change from high to low gain, hg_on falls at once and the gates of Msi and Mso discharge through 10 kΩ into about 0.64 pF, while the Π gates charge through 10 kΩ into about 0.1 pF one decoder delay later. Q1 is still biased, because the clamp lets the base discharge only through R1. The function bench writes the six switch gates, and its figure both_on_ns is the time in which a gate of Msi or Mso and a gate of the Π (Mpi, Mpo, Msa, Msb) are above 0.3 V at once. 0.3 V is below the constant-current threshold of Msi at every kit corner (0.43 V at tt and 27 C, 0.33 V at ff and 85 C, at 0.1 µA·W/L and 50 mV), so the figure errs long. At the return to high gain the Π turns off within about 1.5 ns and before Msi and Mso reach 0.3 V, so the whole figure comes from the change into low gain.

Removing the state would need the Π enable to wait about 12 ns after hg falls at the fast corners with slow resistors. One sg13g2_dlygate4sd3_1 gives 0.3 to 0.5 ns, so that is a chain of 30 or more delay cells, each to be kept through synthesis, or an RC delay that the logic flow cannot carry. The state is instead shown stable. The sparam_both bench holds the mode pins in high gain and forces hg_on and lg_on from the top level through the change, state by state: the Π gates at 0.45 V and 0.6 V with Msi and Mso on, then the Π on with hg_on at vdd, 0.9, 0.7, 0.55, 0.45, 0.35 and 0.25 V. Q1 stays fully biased, which is the worst case. Rows k_both and mu_both hold the least K and μ over the nine states above 1 at every corner. The table lists the figures of ``signoff sim signoff/lna.toml function --corner CORNER`` and ``signoff sim signoff/lna.toml sparam_both --corner CORNER`` on the schematic.

========== ==================== ========= ==========
Corner     Both paths on (ns)   Least K   Least μ
========== ==================== ========= ==========
tt         7.3                  2.24      1.33
slow_cold  7.5                  1.80      1.13
slow_hot   7.7                  2.34      1.31
fast_cold  7.3                  2.22      1.30
========== ==================== ========= ==========

At slow_cold the least μ (1.13) is at 0.1 GHz. The forced states are DC states, so the result holds for an overlap of any length.

6. Gain over mismatch
=====================

The mirror ratio of Q1 to Q2 sets the collector current and with it the gain, so rows s21_hg_mismatch and s21_lg_mismatch hold S21 in each mode to the locked limits over 20 mismatch samples at tt. The run was ``signoff sim signoff/lna.toml sparam --corner tt --samples 20`` on the schematic. The table lists the spread.

=================== ================= ================= ===========
Figure              Least (dB)        Greatest (dB)     σ (dB)
=================== ================= ================= ===========
High-gain S21       15.39             15.72             0.079
Low-gain S21        -12.33            -12.25            0.019
=================== ================= ================= ===========

The same run gave a spread of 2.1 dB in the worst in-band S22 (-12.8 to -10.7 dB, σ 0.51 dB), the largest of any figure, still 2.7 dB inside the -8 dB row.

7. Crossing corners
===================

crossings/lna.toml repeats the kit, the cells, the benches and the rows of signoff/ and includes nothing locked, so CI, which runs every configuration in signoff/, does not run it. Its six corners cross the specification's ranges: slow and cold at high supply, fast and hot at low supply, fast transistors with slow passives at -20 C and 1.26 V, slow transistors with fast passives at 85 C and 1.14 V, and the MIM spread alone at tt (cap wcs and cap bcs, the other models typical). ``make crossings`` runs sparam, noise, bias_hold, power, function, sparam_both, bias_loop and startup once at each corner with ``signoff sim crossings/lna.toml BENCH --corner CORNER`` into build/crossings. The limits are those of the specification and of the project's own rows. Supply power is a stretch row there, because the specification bounds it at typical only.

The table lists the figures of one such run on the extracted core with the decoder netlist written by the logic flow, made as two makes of three corners each (about 60 minutes). Every row was met.

==================================== ============== ============ ================== ================== ======== =======
Figure                               slow_cold_high fast_hot_low fast_slow_passives slow_fast_passives mim_high mim_low
==================================== ============== ============ ================== ================== ======== =======
High-gain S21 at 2.14 GHz (dB)       15.3           15.5         16.1               14.7               15.2     15.8
High-gain S11, worst in band (dB)    -14.0          -11.2        -15.8              -10.4              -13.8    -11.4
High-gain S22, worst in band (dB)    -13.0          -12.3        -11.5              -14.3              -11.8    -13.5
NF, worst in band (dB)               2.17           2.22         1.72               2.68               2.31     1.99
K, high gain                         1.67           1.73         1.63               1.76               1.76     1.62
μ, high gain                         1.058          1.067        1.057              1.067              1.062    1.062
Low-gain S21 at 2.14 GHz (dB)        -12.3          -12.5        -12.3              -12.6              -12.4    -12.4
K, low gain                          8.1            8.6          8.1                8.7                8.3      8.3
μ, low gain                          2.00           2.11         2.08               2.02               2.06     2.06
Gain step (dB)                       27.6           28.1         28.4               27.3               27.6     28.2
Collector current shift (%)          0.85           1.75         2.36               0.53               1.12     1.35
Vce peak under the tone (V)          1.16           1.13         1.17               1.12               1.11     1.18
Supply power (mW)                    8.45           7.90         8.63               7.52               8.14     8.14
Tone gain after the mode cycle (dB)  15.1           15.3         15.7               14.6               15.0     15.6
Both paths on (ns)                   8.5            7.0          9.0                6.7                7.7      7.5
K, both paths on                     1.85           2.47         2.21               2.16               2.50     2.19
μ, both paths on                     1.13           1.34         1.31               1.23               1.28     1.29
Bias loop phase margin (°)           83             73           63                 89                 80       78
Bias loop unity gain (MHz)           29             46           54                 22                 33       40
Start-up settling (µs)               0.59           0.54         0.55               0.53               0.54     0.52
==================================== ============== ============ ================== ================== ======== =======

Fast transistors with slow passives give the longest overlap of the two paths (9.0 ns), because the logic is fast and the 10 kΩ gate resistors are high, and the largest bias-hold shift of the crossings (2.36 %). Slow transistors with fast passives give the worst S11 of any corner run (-10.4 dB, against -12.0 dB at slow_hot), because the smaller MIM values move the input match, while their noise figure (2.68 dB) stays below that of slow_hot. An earlier run of the same benches on the schematic, before the core was drawn, met every row as well.

8. Layout
=========

8.1 Floorplan
-------------

layout/lna_core.py draws lna_core with klayout.db and the PDK's PCells (SG13_dev) into build/gds/lna_core.gds. The core is 440 µm by 340 µm. A vss ring of Metal1 and Metal2 over a substrate tie runs round the edge, except on the north side over the centre region, where vcc and chk leave the core on Metal2. The table lists the regions.

=============== ===================== ==============================================================================
Region          x (µm)                Contents
=============== ===================== ==============================================================================
West            0 to 110              rfin trunk (Metal3), Msi, the input shunt arm, Msa, the 10 kΩ return, Cin, the hg_on bypass
Centre          110 to 330            Q1 row with Q2 at its end, Cbe, R1 and R2, the clamp, the six 20 pF MIM units, Rc
East            330 to 440            mirror of the west with Mso, the output shunt arm, Msb, the 2 kΩ shunt, Cout, the lg_on bypass
South           below 60              the series arm middle with Mt, the hg_on and lg_on buses, the base, emit, coll, lb_in and vss_rf pins, the vcc bypass
=============== ===================== ==============================================================================

The two attenuator sides are one cell, placed once and once mirrored about the core's centre line, so the input and output switches and Π arms are identical. Every Π resistor is the same 8 µm by 0.86 µm unit. The four Q1 devices (Nx = 8) stand in one row at a 22 µm pitch with Q2's two devices at its east end in the same orientation, and R1 and R2's four segments stand side by side in one width and orientation. rfin and rfout are 440 µm apart on opposite edges. The base, emit and coll pins are on the south edge, about 82 µm south of the Q1 row, and the vss pin is on the north edge on the cfeed units' bottom plates. The cfeed pin and Rc meet on a TopMetal1 island above the cfeed units, and the 3 Ω damping rsil joins it to their top plates. The vss_rf pin is on the south edge east of the emit diodes, beside the vcc bypass (33 µm by 55 µm, top plate under the vcc ring) and its 5.7 Ω rsil, and a TopMetal2 strap takes vss_rf north to node B's plates, which are joined to each other and kept a wide-line space from the vss strip between the rows.

Each switch carries its own substrate tie strip, and layout/rules.py finds no N+ area farther than 20 µm from a contacted tie. The emitter, collector and vcc paths are sized for 6.4 mA by the PDK's current-density limits (Metal1 1 mA/µm, Metal2 to Metal5 2 mA/µm, 0.4 mA a via cut), which are stated for 105 C and so also hold at 85 C.

8.2 Loop of Cbe and Q1
----------------------

Cbe sits directly above the Q1 row. Each Q1 base rises through its own stack to a TopMetal1 band that runs into Cbe's top plate, with 186 cuts a level on Via1 to Via4 and 54 TopVia1 cuts. Each emitter rises to a Metal5 comb with 124 cuts a level, and the comb runs into Cbe's bottom plate. The layout script computes the loop's resistance from the boxes and cut arrays that it draws, with the PDK's typical sheet and cut resistances, each Q1 device as one path and the four paths in parallel. ``python3 layout/lna_core.py --loop-resistance`` prints 0.211 Ω against the 0.5 Ω of row cbe_loop. The PDK gives no resistance for Vmim, the MIM's top-plate cut, so TopVia1's 2.2 Ω is used. With the metal temperature coefficient at 85 C the figure is 0.223 Ω, and with the PDK's largest via resistances as well it is 0.405 Ω. These two are one-off calculations, not part of the script. At about 0.07 of F - 1 an ohm, 0.211 Ω adds about 0.015 to F - 1 at slow_hot, about 0.05 dB over the extracted noise figure, which does not hold this resistance.

8.2.1 ESD cells
~~~~~~~~~~~~~~~

The kit's esd PCell draws diodevdd_2kv and diodevss_2kv. Both diodes of rfin stand under its Metal3 trunk, the diode to vcc below the 10 kΩ return and the diode to vss above it, each pad pin joined to the trunk by a Via2 array, and the attenuator side is mirrored for rfout. The emit diodes stand on either side of a Metal5 stub east of the emitter sheet, above the south side of the vss ring, their pads joined on Metal2 and the stub joined to the sheet on Metal5. A TopMetal2 ring over the vss ring carries vcc from the vcc pin to every diode. Magic traces the metal of these cells but extracts no device in them, so layout/extract.py matches the core against its schematic without the ESD lines (layout/magic.toml), and adds one line for each ESD cell that layout/esd_trace.py finds in the GDS. The trace recognises a cell by the PCell name and model that KLayout keeps in the GDS, follows its pad, rail and ring pins through Metal1 to TopMetal2 to the labelled nets, and fails on a pad on a rail, a rail on the wrong supply or a terminal on no labelled net, so a netlist built without sign-off holds only the diodes that are drawn. The result is build/extract/lna_core.spice, which both configurations simulate. LVS of the drawn core then runs on the kit's KLayout deck. With the diodes, ``signoff sim`` at tt gave S21 15.50 dB and S11 -12.2 dB (against 15.505 dB and -12.8 dB before), and the noise figure at slow_hot 3.073 dB (3.07 dB in the last full sign-off run without them), on the extracted core.

8.3 Extracted wire loads
------------------------

The extraction gives capacitance only. The table lists the capacitance to vss of the nets that the schematic had estimated, from build/extracted/lna_core.spice of ``signoff extract signoff/lna_core.toml lna_core``.

=========== ============== ==============
Net         Estimate (fF)  Extracted (fF)
=========== ============== ==============
rfin        40             53
rfout       40             53
base        30             29
emit        25             33
coll        30             56
iref        10             75
lb_in       40             21
chk         40             21
cfeed       40             47
lna_in      20             46
lna_out     20             34
=========== ============== ==============

The extraction finds no capacitance between rfin and rfout, against 2 fF estimated. The largest coupling across the amplifier is 1.7 fF from base to coll. On the extracted core at tt, S21 is 15.5 dB, S22 is -13.2 dB against -11.4 dB on the schematic with estimated loads, and the least high-gain μ is 1.062, as on the schematic (``signoff sim signoff/lna.toml sparam --corner tt``).

8.4 Layout failures
-------------------

Via arrays of more than three rows and three columns need 0.29 µm between cuts (V1.b1 to V4.b1), not 0.22 µm. The first drawing of the attenuator used 0.22 µm everywhere and gave about 21,000 markers, and the PDK's extra rules took 262 s on one thread to report them. With 0.29 µm across every array, DRC of the whole core takes about 8 s.

Where a vss stack was placed over the ring's own Via1 array, the two arrays overlapped off grid and broke V1.a, V1.b and M2.c1. Stacks on the ring now start at Metal2, and the ring joins its Metal1 and Metal2 every 20 µm.

The drain of Mt was first taken up to the series arm's middle on a Metal1 strip that crossed Mt's own gate bar, which shorted mid to gate_t. LVS showed one net too few. The drain now rises on Metal2 from a Via1 row on the drain bar.

A cut must lie wholly inside the metal below it and the metal above it. The kit's TV1.c and TV2.c measure from a cut's edge inside the metal to the metal's edge, so a cut with a part outside the metal gives no such pair. On a small layout drawn for the purpose and not kept, both of the kit's decks that sign-off runs passed TopVia1 and TopVia2 cuts wholly and partly off the metal below them, while the maximal deck flagged such Via1 to Via4 cuts under V1.c1 to V4.c1. A cut array that spans a sheet drawn in strips stands partly over the slits, which carry no metal. The TopVia1 cuts of the lna_out column, which is 24 µm wide over a Metal3 to Metal5 sheet of two 17.98 µm strips, are drawn strip by strip, from the same spans that draw the strips. layout/rules.py counts every cut of Via1 to TopVia2 with a part outside either of its metals (row cuts_in_metal, planted fault topvia1_over_slit).

The north side of the vss ring first ran the whole width of the core on Metal1 and Metal2, across vcc and chk, which leave the centre region on Metal2, and across the vcc end of Rc. The ring now stops short of the centre region on the north side.

The PDK's PCell library writes its preprocessed modules under one fixed name in the temporary folder and deletes them after import. Sign-off runs a command bench at several corners at once, and the runs deleted each other's files. The layout script now imports the library with a private temporary folder.

On the extracted core, the inner nets of a block are named after the schematic's path with an underscore (xbias_nb2 for xbias/nb2). The bias_loop bench injected into xdut.xcore.xbias.nb2, which no longer existed, so ngspice made a new, floating node and the return ratio came out as 0. Both bias_loop and function now name the extracted nets.

8.5 Route resistance
--------------------

Every RF route is counted by layout/lna_core.py from the boxes and cut arrays that it draws, with the PDK's typical sheet and cut resistances (Vmim takes TopVia1's 2.2 Ω a cut) and the sheet temperature coefficients of the process specification, section 2.13 (3400 ppm/K for Metal1 to 3800 ppm/K for TopMetal2, cuts at 3500 ppm/K). A strap counts its squares, stacked layers over one footprint are in parallel, and a bar whose load is spread along it and is fed at one point counts r·ΣL³/(3·(ΣL)²) over its arms. Each route also gets a straight-bar inductance. ``make layout`` writes build/gds/lna_core_routes.toml, and layout/extract.py moves the route's device terminals off the pin net and puts a resistor with the metal's temperature coefficient across the split. The collector, base and emitter meet at hubs, so that Q1, Cbe and Cout each have their own branch. The four pieces of the loop of Cbe and Q1 add up to 0.200 Ω, beside the 0.211 Ω of row cbe_loop, which counts each device as one path. Sign-off's pex and the kit's LVS deck both pass with the resistors in place.

The table lists the routes of the redrawn core at 27 C, from ``python3 layout/lna_core.py --route-figures``, against the budgets held by rows of signoff/lna_core.toml.

========================================== ========== ========== ==============================================
Route                                      Ω at 27 C  Budget     Drawing
========================================== ========== ========== ==============================================
rfin pin to Msi's drains                   0.157                 Metal2 to Metal5 drain bus, 6 µm deep
Msi's sources to Cin                       0.078                 Metal3 to Metal5 strips onto Cin's bottom plate
Cin to the lb_in pin                       0.063                 29 µm TopMetal1
base pin to Q1's bases                     0.210                 29 µm TopMetal1 strip and the band
emit pin to Q1's emitters                  0.166                 94 µm Metal5 sheet in four strips
Input routes together                      0.673      1.2 Ω
coll pin to Q1's collectors                0.635      1 Ω        12 µm Metal3 strip, wide bus, Metal4 patches
Q1's collectors to Cout                    0.792      1 Ω        wide bus, Metal3 to Metal5 east of the sheet
Cout through Mso to rfout                  0.300      1 Ω        TopMetal1 column, source strips, drain bus
cfeed bypass to vss                        0.105      0.3 Ω      vss pin on the cfeed units' bottom plates
========================================== ========== ========== ==============================================

With the routes in the netlist, the redrawn core gives a noise figure of 3.21 dB and S21 of 13.76 dB at slow_hot, and 2.26 dB and 15.21 dB at tt (``signoff sim signoff/lna.toml noise`` and ``sparam``, extracted core with routes). The least high-gain μ is 1.029 at 10 GHz at fast_cold, where K is 1.29. The benches keep each coil at its design value, which stands for the coil and its on-die route together. The datasheet gives each coil's value at the core's pins, less the routes' estimated inductance.

9. Model
========

9.1 Fit of Q1
-------------

The model bench biases Q1's four npn13G2 instances alone through the ports of an .sp run. A port's 50 Ω carries DC as well, and at first it took 0.4 mV off Vbe, so Q1 ran at 6.06 mA against 6.29 mA in the whole circuit at tt. The DC levels of the two ports now add 50·Ib and 50·Ic of the whole circuit's operating point, and Q1's current agrees within 0.01 %.

A free fit of the hybrid-π to Q1's Y-parameters drove re to zero and returned the external transconductance (0.184 S), because gm and re cannot be told apart in Y at these frequencies. gm is now held at Ic/(nf·kT/q) with nf of the PDK's card, and re is fitted (1.24 Ω at tt).

The source impedance of the bias cell was first fitted as one resistance with an RC at node B. R1's own capacitance (0.78 fF) bends that impedance above 1 GHz, and the fit split R1 into 3.8 kΩ and 4.3 kΩ. With that capacitance in the form, R1 fits at 8.01 kΩ and node B at 213 Ω with 17 pF.

9.2 Noise figure read low
-------------------------

The base resistance fitted to Y (2.2 to 2.6 Ω) is lower than the one whose thermal noise the card gives, and the model's noise figure came out 0.25 to 0.6 dB below the transistors'. The model now takes the base noise resistance from Q1's own .noise run (3.4 to 5.6 Ω over the corners), and the gap is 0.12 to 0.16 dB, with the model low.

9.3 Card file encoding
----------------------

The PDK's HBT model card holds a byte that is not UTF-8 (0xb5, a micro sign in a comment), and the first read of its avalanche parameters stopped there. The card is now read as Latin-1.

9.4 TX hold of the model
------------------------

The first hold equation of the model gave 1.5 to 2.7 times the transistors' current shift at every corner, already at -25 dBm, where avalanche is negligible. It assumed that the base current rectifies by the same fraction as the collector current. In the PDK's card it rectifies more, because the high-injection knee (ikf of 72 mA over Q1's four devices) compresses the collector current only and the base current has its own ideality (nei of 1.066 against nf of 1.018). With the knee, the base ideality, self-heating and the feed's DC drop the equation was within 18 % of bias_hold at -25 and -20 dBm, but read 1.3 to 3.5 times high at -15 dBm and had the wrong sign at slow_cold, where Q1 saturates at the collector trough.

The hold is now solved by harmonic balance of the card's branches (knee and Early effect, base current, forward base-collector current, substrate current, avalanche and the Kull quasi-saturation), so that the trough's saturation is in it. Four attempts were recorded against the blocker bench, in % of shift at tt and 1.92 GHz (bench +1.64 at -20 dBm and +0.19 at -15 dBm as it runs, +1.85 at -15 dBm with qco = 0, section 1.14):

1. Harmonic balance with the TX tone alone: +1.53 and +4.70. The collector peak was far too low (1.36 V against 1.53 V).
2. The in-band pair added as one carrier whose amplitude follows the 10 MHz beat, with the DC voltages following the beat: +1.88 and +2.56, peak 1.506 V and trough 0.080 V (bench 0.077 V).
3. The DC voltages held over the beat, with self-heating: +1.79 and +2.27.
4. The schematic's wire loads added, for a like comparison with the bench: +1.70 and +1.89 (kept).

The model's README (section 5) gives the equations and the agreement at every point. ``make txsweep`` compares it with the design's rows of the blocker sweep (datasheet/blocker_sweep.txt) and writes model/tx_sweep.txt, flagging each point outside 20 % or 0.5 points.

10. Mode decoder
================

10.1 Drivers and the stock flow
-------------------------------

hg_on and lg_on drive 3.4 pF and 2.5 pF of bypass and switch gates, above the 1.2 pF max_capacitance of sg13g2_buf_4. Left to its own sizing, the flow replaced the drivers with buf_16 and added wire buffers, so the gates of the whole-circuit benches would no longer be the signed-off ones. The drivers are therefore instantiated by name in the RTL like the delay cell and kept dont_touch from the PRE FLOORPLAN hook on, and the SDC carries the loads with set_load so that the slack counts them. The flow's final report then lists two max-slew and two max-capacitance violations on hg_on and lg_on, which no row judges. The edges at the switch gates are set by the 10 kΩ gate resistors and are verified by the function and sparam_both benches.

A run without the hook showed the flow's buffer removal at floorplan take out u_delay, and flow/run.sh stopped with "u_delay is missing". With the hook, all four kept cells survive the floorplan and timing-driven placement.

10.2 Icarus and the testbench
-----------------------------

Icarus refused a force on the decoder's inner nets while they were declared logic and driven by a cell's output port, and it allows no automatic variable in a procedural force. The inner nets are declared wire, and the bench keeps the old level of hg in a module variable. The PDK's delay cell has no delay in Verilog, so the bench forces hg_late to the old level for 2 ns after each change of hg, which is how it sees break-before-make. Icarus also warns that it does not support ifnone with an edge-sensitive path in many of the PDK's cell models. Those paths carry zero delay, so the warnings are kept in the bench's log and left out of its output.

10.3 Flow inside sign-off
-------------------------

flow/run.sh first emptied its whole output folder. Under sign-off that folder is the run folder, which also holds sign-off's own log of the command, and sign-off stopped with a missing file. The script now removes only the flow's own folders and outputs.

11. Datasheet curves
====================

The first PNG files were about 96 kB each. datasheet/curves.py now stores them with a 64-colour palette, 12 to 24 kB each.

12. Package and ground
======================

12.1 Package bench
------------------

benches/package.inc holds the integration conditions of the datasheet's section 9. Each RF pin has a 60 fF pad to the die's vss and a 1 nH, 0.1 Ω bond wire. vss has its own bond of 0.5 nH and 0.05 Ω, and vss_rf its own of 0.3 nH and 0.03 Ω, which Le's coil gives up, so that the inductance from emit to the ground plane stays 0.6 nH. The two meet the board through an inductance that they share, which is zero in the bench. vcc has a 1 nH, 0.1 Ω bond to the supply. The drawn vss return's estimated inductance (0.010 nH) is added to the vss bond. benches/package.sh runs the S-parameters of both modes from 0.1 to 20 GHz and the high-gain noise figure on the extracted core with its routes. The rows package_k_hg, package_mu_hg, package_k_lg and package_mu_lg hold K and μ at 1 or more from 0.1 to 10 GHz, and the least K and μ from 10 to 20 GHz are printed with no row, because the lumped coils have no self-resonance and a Q that rises with frequency. The table lists the figures of ``signoff run signoff/lna.toml --only spec`` in the work tree at commit 1f11f5f (extracted core with routes, in the package).

=========== ========= ========== ========== ========= ============ ============ ============ ============
Corner      S21 (dB)  S11 (dB)   S22 (dB)   NF (dB)   K 0.1-10     μ 0.1-10     K 10-20      μ 10-20
=========== ========= ========== ========== ========= ============ ============ ============ ============
tt          13.82     -13.05     -18.16     2.30      1.36         1.062        1.049        1.016
slow_cold   13.61     -13.93     -15.77     2.35      1.42         1.058        1.052        1.016
slow_hot    12.54     -12.21     -14.75     3.19      1.57         1.057        1.048        1.016
fast_cold   14.87     -13.17     -23.85     1.70      1.17         1.064        1.052        1.015
=========== ========= ========== ========== ========= ============ ============ ============ ============

S21 and S11 are the high-gain figures at 2.14 GHz and worst over the band. Low gain gives K of 8.0 and μ of 1.36 or more below 10 GHz, and K of 1.39 and μ of 1.046 or more from 10 to 20 GHz. Before R1's bypass (section 13.3) the noise figure in the package at slow_hot was 3.51 dB against 3.22 dB on 50 Ω ports. Runs of the package noise deck at slow_hot with single lines of that netlist changed gave 3.36 dB without the vcc bypass, and 3.49 dB with its resistor noiseless, so about 0.14 dB is noise of the supply path (Rc and the vcc bond) that the vcc bypass carries onto vss_rf. Lb of 2 to 2.5 nH in place of 3 nH did not lower it (3.50 to 3.55 dB). With the bypass the input match moved, and the packaged figure is 3.19 dB against 2.99 dB on 50 Ω ports. The specification's noise row is judged on 50 Ω ports.

12.2 Ground sweep
-----------------

``make ground`` runs bench ground_sweep of benches/curves.toml at the four corners with 0, 0.05, 0.10 and 0.20 nH shared by vss and vss_rf. Each run steps the vss bond from 0 to 1.5 nH in 0.05 nH steps in one ngspice process and runs the S-parameters of both modes at each step. measure/ground.py takes the least K and μ from 0.1 to 10 GHz at each step, and datasheet/ground.py writes the least μ over the corners into datasheet/ground_sweep.txt with the rule that the datasheet states, and draws doc/ground_sweep.png. The design aim was μ of 1.02 or more in high gain for every vss bond up to 1.5 nH with up to 0.05 nH shared, at every corner. Three attempts were made. Each was run on the package deck with device lines of the extracted netlist edited, at fast_cold in high gain, before it was drawn.

1. vcc bypass and node B's bypass on vss_rf (section 1.12). With 2.7 to 3 pF and about 5 Ω on vcc the nominal package held K 1.14 and μ 1.05 at fast_cold. With nothing shared μ stayed at 1.02 or more up to 1.0 nH of vss bond, and fell to -0.35 at 0.69 GHz with 1.5 nH, the cfeed bypass resonating with the vss bond. With 0.05 nH shared, μ fell to 0.957 near 4.3 GHz for vss bonds of 0.2 to 0.5 nH.
2. A kit resistor in series with the cfeed bypass. About 9 Ω (rsil 20 by 24 µm) held 1.5 nH (K 1.035 at 0.81 GHz), but 9.5 Ω (rsil 5 by 5.5 µm, drawn) lowered S21 on 50 Ω ports at slow_hot to 12.32 dB, against 13.44 dB with the same part shortened to its contacts (about 1.8 Ω). 5 Ω still failed at 1.5 nH (μ 0.46). 3 Ω (rsil 10 by 3 µm) holds up to 1.3 nH and was drawn. With it the sign-off run gives S21 of 13.20 dB at slow_hot, against 13.76 dB before this change. The shared window stayed (μ 0.958 at 0.3 nH).
3. A series RC of 3 pF with 20 or 38 Ω from vss to vss_rf. It closed the shared window at 0.3 nH (μ 1.068), but coupled vss's bond into Le's ground. K fell below 1 near 2.45 GHz, in band, with vss bonds of 0.7 nH and more (0.73 at 1.5 nH with 20 Ω), and μ to 0.963 at 8.2 GHz with no vss bond and 0.05 nH shared. It was not drawn.

The sweep after the second attempt, on the drawn core (``make ground``, extracted core with routes in the package, in the work tree at commit c4e54fc), gives the rule below. No step failed at any point.

============== ============================================= ==============================================
Shared (nH)    vss bond with μ ≥ 1 at every corner           vss bond with μ ≥ 1.02 at every corner
============== ============================================= ==============================================
0              0 to 1.30 nH                                  0.10 to 1.30 nH
0.05           0.05 to 0.15 nH and 0.45 to 1.30 nH           0.10 nH and 0.55 to 1.30 nH
0.10           0.70 to 1.25 nH                               0.75 to 1.25 nH
0.20           0.95 to 1.20 nH                               1.00 to 1.20 nH
============== ============================================= ==============================================

The aim is therefore met only from 0.10 to 1.30 nH with nothing shared. Three regions stay short, all at fast_cold in high gain. Above 1.30 nH the cfeed bypass resonates with the vss bond near 0.8 GHz (μ 0.966 at 1.35 nH, 0.039 at 1.5 nH). With no vss bond μ is 1.010 at 9.6 GHz, near the top of the sweep. With 0.05 nH shared, μ falls to 0.989 near 4.3 GHz for bonds of 0.20 to 0.40 nH, and to 0.993 at 8.4 GHz with no bond, because the shared inductance carries the collector's bypass current into Le's return. Low gain keeps μ of 1.25 or more everywhere. The least high-gain μ of most steps lies at 9.5 to 10 GHz, the top of the sweep, so the sweep stops where the rows stop and the package bench covers 10 to 20 GHz at the nominal bonds only.

R1's bypass (section 13.3) grounds Lchk's cold end at RF, so Lchk's current from the base returns through node B's bypass to vss_rf, and the windows moved. ``make ground`` in the work tree at commit 1f11f5f gives the rule below, again set at fast_cold at every edge, with no failed step.

============== ============================================= ==============================================
Shared (nH)    vss bond with μ ≥ 1 at every corner           vss bond with μ ≥ 1.02 at every corner
============== ============================================= ==============================================
0              0 to 1.25 nH                                  0.10 to 1.25 nH
0.05           0 to 0.05 nH and 0.60 to 1.25 nH              0.65 to 1.25 nH
0.10           0.80 to 1.25 nH                               0.85 to 1.25 nH
0.20           1.00 to 1.30 nH                               1.05 to 1.25 nH
============== ============================================= ==============================================

With nothing shared the region ends 0.05 nH lower, where the cfeed bypass resonates with the bond near 1.1 GHz (μ 0.945 at 1.30 nH). With 0.05 nH shared the window near 4 to 5 GHz widened to 0.10 to 0.55 nH (μ 0.962 at 0.30 nH, 4.3 GHz). The nominal package (0.5 nH on vss, nothing shared) keeps μ of 1.057 or more.

12.3 Routes of Le's ground
--------------------------

vss_rf leaves the core on the south edge east of the emit diodes, on TopMetal1 beside the vcc bypass, and a 5 µm TopMetal2 strap over the collector bus takes it north to node B's plates. The strap's resistance (about 0.4 Ω) and inductance (about 0.15 nH) are not in the netlist. They sit in series with node B's 20 pF, which since R1's bypass (section 13.3) also returns Lchk's RF current from the base. Against Lchk's 15 nH, about 200 Ω at 2.14 GHz, they are about 1 %, and they were left out for that reason.

13. The technique under the TX blocker
======================================

13.1 Blocker bench
------------------

The blocker bench adds a TX tone to the ip3 bench's two -30 dBm tones at 2.135 and 2.145 GHz, on the schematic core with the estimated wire loads, as the IIP3 row asks (benches/blocker.sp, run by benches/blocker.sh). The TX tone lies at 1.92, 1.95 or 1.98 GHz, and its power and frequency come from a row's at. All three tones start at 100 ns, and the mean supply current before them is the quiet reference. The last 200 ns start 400 ns after the tones and hold whole cycles of every tone. The bench prints the in-band IIP3, the mean transducer gain of the two tones (the small-signal gain at 2.14 GHz under the blocker), the current before and under the tones, and the collector-emitter peak. The current shift therefore includes the in-band tones' own share, about 0.2 % at tt.

Row blocker_iip3 holds the IIP3 beside a -20 dBm TX tone at 1.92 GHz at -5 dBm or more at every corner, and blocker_iip3_stretch the same at -15 dBm. The hold and the collector peak at -15 dBm at 1.92 and 1.98 GHz are stretch rows on the bias_hold bench, whose tone frequency is now a parameter.

13.2 Mechanism
--------------

The table lists short runs of the blocker bench at tt with one part of the schematic changed, on the circuit before R1's bypass. The TX tone is -15 dBm at 1.92 GHz, and "no TX" is the same deck without it. Runs with a capacitor added at R1 ran 1.2 µs in place of 700 ns, so that R1's slower hold settles before the window. The ideal parts are ngspice elements, not kit devices. The plain mirror has R1 and R2 shorted and Iref set for the design's quiet current.

=============================================== ============ ============ ========== ============ ==========
Change                                          IIP3, no TX  IIP3         Gain       Shift        Vce peak
=============================================== ============ ============ ========== ============ ==========
none (design)                                   +0.38 dBm    -10.83 dBm   13.81 dB   +0.19 %      1.529 V
plain mirror, Iref 0.472 mA                     +2.54 dBm    -5.05 dBm    13.60 dB   +11.3 %      1.522 V
plain mirror, Iref 0.426 mA                                  -8.89 dBm    13.77 dB   +15.2 %      1.538 V
Iref 0.555 mA                                                -9.68 dBm    13.73 dB   -4.3 %       1.515 V
Iref 0.45 mA                                                 -10.71 dBm   13.83 dB   +4.2 %       1.543 V
collector feed 0.3 V above vcc                               -0.81 dBm    14.80 dB   +10.5 %      1.852 V
ideal 20 pF across R1 behind 1 µH                +2.35 dBm    -10.73 dBm   13.82 dB   +0.04 %      1.527 V
ideal 20 pF from chk to vss_rf                  +1.82 dBm    -10.61 dBm   13.88 dB   -0.8 %       1.552 V
ideal 100 nH and 6.3 pF from chk to vss_rf                   -10.86 dBm   13.82 dB   +0.3 %       1.535 V
ideal 10 pF across R1                           +1.33 dBm    -10.61 dBm   13.89 dB   -0.7 %       1.552 V
=============================================== ============ ============ ========== ============ ==========

Two mechanisms follow from it.

Without TX the plain mirror's IIP3 is 2.2 dB above the design's, and an ideal 20 pF across R1 behind a choke, which lowers the base's impedance only at the tones' 10 MHz beat, brings the design to within 0.2 dB of it. At that beat the base sees R1 in parallel with Cin's path, about 3 kΩ, where node B gives the plain mirror about 55 Ω. The beat rectifies at the junction, its base current swings Vbe across that impedance, and the swing mixes with the tones into IM3. At -15 dBm the 10 MHz ripple of Vbe is 0.93 mV in the design against 0.064 mV in the plain mirror. The DC hold needs R1 only below the beat, so a bypass across R1 keeps the hold and removes this share.

At -15 dBm Q1's collector swings from 0.08 to 1.53 V at tt and saturates at every TX trough. The forward base-collector current adds to the rectified base current, chk falls by 6 mV through R1, and the mean current under the tone stays near 6.3 mA whatever the quiet current (Iref 10 % up or down gives -4.3 % and +4.2 %). IM3 then comes from the clipping and grows as the current under the tone falls. The plain mirror's current rises by 11 % and its IIP3 is -5.1 dBm, and set for the design's current under the tone it gives -8.9 dBm. The base's termination does not set this part: a bypass across R1 or from chk to vss_rf moves the IIP3 by 0.2 dB, and a trap at the 215 to 225 MHz difference of the TX tone and the tones moves it by nothing. Headroom does: with the collector fed 0.3 V higher the IIP3 is -0.8 dBm, but the peak reaches 1.85 V, where weak avalanche through R1 raises the current by 10.5 %. Between saturation near 0.3 V and the 1.6 V peak of the avalanche limit there are about 1.3 V, and the TX tone swings the collector by 1.45 V peak to peak at tt and by more at fast_cold.

13.3 Design change
------------------

The aim was a design whose IIP3 under the blocker is at least the plain mirror's at every corner and TX power of the sweep, with a current shift of at most 5 % and a collector peak of at most 1.6 V at -15 dBm at 1.92 and 1.98 GHz. Three attempts were made on the schematic at tt.

1. A bypass across R1 (kept). A 6.8 pF MIM, 100 by 45 µm, lies between node B and chk, west of the bias channel, with its top plate on node B's plates. Its impedance at 10 MHz is about 2.3 kΩ, so the base's impedance at the beat falls from about 3 to 1.3 kΩ. It also grounds Lchk's cold end at RF, and Lchk's shunt at the base moves the input match. On the schematic S11 at slow_hot went from -12.9 to -17.7 dB, NF at slow_hot from 2.96 to 2.75 dB and S21 up by 0.2 dB, with K and μ unchanged. The IIP3 without TX rose from +0.38 to +0.94 dBm with 5 pF, and to +1.10 dBm with the drawn 6.8 pF (``make blocker``), and at -15 dBm from -10.83 to -10.63 dBm. The bias hold at -20 dBm at fast_cold went from 3.66 to 3.87 % (bias_hold, schematic). Larger bypasses do not fit beside the channel.
2. More collector headroom. Rc of 45 and 30 Ω in place of 60 Ω gave -10.4 and -7.5 dBm at -15 dBm, with collector peaks of 1.62 and 1.72 V and shifts of +3.9 and +6.8 %. Both pass the 1.6 V peak at tt already, and section 1.1 gives the hold's rise at fast_cold with less feed (5.4 % with 40 Ω at -20 dBm). Not kept.
3. More quiescent current. Iref of 0.555 mA (+11 %) gave -9.7 dBm, because saturation pulls the current under the tone back to 6.66 mA, for 11 % more power. Not kept.

Narrowing the collector's TX swing by a third would need 3 to 4 dB of selectivity between 1.92 and 2.14 GHz, which Q = 10 coils at 10 % spacing cannot give, or a lower collector load, which costs about as much S21, while S21 at slow_hot is 2.4 dB over its row. The -15 dBm figures therefore stay open with the best values below.

13.4 Result
-----------

With the bypass drawn, ``signoff run signoff/lna.toml --only spec`` in the work tree at commit 1f11f5f met every binding row, and ``make blocker`` on that circuit recorded the sweep of the datasheet's section 10 (no failed run). Row blocker_iip3 gives -1.83 dBm at worst (slow_cold). The best figures of the open aims are:

=============================================== ===================== ====================================
Aim                                             Limit                 Best worst case
=============================================== ===================== ====================================
IIP3 beside a -15 dBm TX tone at 1.92 GHz       -5 dBm                -10.63 dBm (tt)
Shift at -15 dBm, 1.92 and 1.98 GHz             5 %                   6.77 % (fast_cold, 1.92 GHz)
Collector peak at -15 dBm, 1.92 and 1.98 GHz    1.6 V                 1.63 V (fast_cold, 1.92 GHz)
IIP3 at least the plain mirror's                60 points with TX     3 of 60 (slow_cold at -20 dBm)
=============================================== ===================== ====================================

The shift and peak are those of the bias_hold bench on the extracted core, and the shift there carries the step-dependent error of section 1.14. Without TX the design gives 1.10 dBm at tt against 2.52 dBm for the plain mirror, and at -20 dBm it is within 0.1 to 0.5 dB of it. The plain mirror's current rises by 7.2 % at -20 dBm at fast_cold, so it would miss the specification's hold row. Closing the rest of the gap up to -20 dBm needs a larger bypass across R1, about 20 pF, which does not fit in the core's area, and the gap at -15 dBm needs the collector headroom that section 13.2 shows to be missing.
