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
