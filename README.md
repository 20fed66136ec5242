# SG13G2 receive LNA for WCDMA band I

## 1. Description

This is hard IP for the receive low-noise amplifier of a WCDMA band I transceiver on IHP SG13G2. A single common-emitter npn13G2 stage with inductive emitter degeneration covers 2.11 to 2.17 GHz in high gain, and a MOS switched Π attenuator gives a low-gain mode near -12 dB. The stage is biased by a resistor-and-inductor predistortion network. Q2 with N2 emitters and base resistor R2 feeds Q1 with N1 emitters through R1 and an RF choke, with the asymmetric ballast R1·N1 = α·R2·N2 (α = 1.27). The drop across R1 rises with the rectified base current, so the operating point holds while transmitter leakage arrives through the duplexer. A 6.8 pF capacitor across R1 leaves the hold to R1 below a megahertz and gives the base node B's low impedance at the beat of in-band signals, where R1 would cost IIP3.

Cbe (2 pF) sits across the base and emitter of Q1, and a 60 Ω collector feed Rc, bypassed at cfeed through 3 Ω, keeps the collector peak low under the TX tone. The supply is 1.14 to 1.26 V and the temperature range is -20 to 85 C. Iref is a DC current from the transceiver. The four coils are lumped models with a Q of 10 and sit outside the core.

The RF pins and emit carry the kit's 2 kV diodes to vcc and to vss inside the core. The diodes to vcc need the chip's rail clamp, which is the integrator's. Le returns on its own pin, vss_rf, which also takes node B's bypass and a damped vcc bypass, and only vss taps the substrate. The IP is signed off in the package of the datasheet's section 9, and the datasheet states the ground inductance in which it stays stable.

The core (lna_core: gain stage, bias, attenuator, Cin, Cout, the collector feed and the pin returns) is drawn by layout/lna_core.py with klayout.db and the PDK's PCells, 440 µm by 340 µm, and every bench but IIP3 simulates its extracted netlist with the lumped coils. The extraction gives capacitance only, so the layout script counts the resistance of every RF route from its drawing, and the extraction script puts each route into that netlist. The picture below is made by `make plot`.

![Drawn core](doc/lna_core.png)

```
                                                           vcc
                                                            |
                                                            Rc
                                                            |  cfeed
                                                            Lc
           hg_on                                            |               hg_on
 rfin --+--[Msi]-- Cin -- Lb --+-- base --[Q1, N1]-- coll --+-- Cout --[Mso]--+-- rfout
        |                      |              |                               |
       10k                   Lchk           emit -- Le -- vss_rf              2k
        |                      |                                              |
       vss    iref -- bias -- R1 || Cx                                       vss
        |          (Q2, N2, R2)                                               |
        +------------------------ Π attenuator (lg_on) -----------------------+
```

## 2. Pins

The IP has the pins below.

| Pin   | Direction | Function                                             |
|-------|-----------|------------------------------------------------------|
| rfin  | input     | RF input, 50 Ω, from the duplexer                    |
| rfout | output    | RF output, 50 Ω, to the mixer                        |
| hg    | input     | gain mode, high for high gain                        |
| en    | input     | enable, low for power-down                           |
| iref  | input     | bias reference current, 0.5 mA; switched off by the transceiver in power-down, since the bias clamp sinks it |
| vcc   | supply    | 1.14 to 1.26 V                                       |
| vss   | supply    | ground of the core and decoder, the only net on the substrate; on the core's north edge beside the cfeed bypass |
| vss_rf | supply   | Le's ground: Le, node B's bypass and the damped vcc bypass return here, to the ground plane on its own path; on the core's south edge east of emit |

## 3. Results

The figures below are the worst over the four corners of the specification (tt, slow_cold, slow_hot and fast_cold) from `signoff run signoff/lna.toml` in `.ci/run` on a clean clone of commit 8a1b065. Every row but IIP3, the blocker's IIP3 and the logic rows was simulated on the extracted core with the lumped coils and the decoder's transistor netlist. The extraction gives capacitance only, so layout/extract.py puts the resistance of every RF route, counted from the drawing with the metal's temperature coefficient, into that netlist. IIP3 is judged on the schematic transistors with estimated wire loads, as the specification asks. Section 3 of the datasheet gives the least, typical and greatest figure of every row.

| Row                                       | Limit          | Worst       | Corner     | Status                     |
|-------------------------------------------|----------------|-------------|------------|----------------------------|
| High-gain S21 at 2.14 GHz                 | 11 dB min      | 13.45 dB    | slow_hot   | met, extracted with routes |
| High-gain NF, 2.11 to 2.17 GHz            | 3.5 dB max     | 2.99 dB     | slow_hot   | met, extracted with routes |
| High-gain S11, 2.11 to 2.17 GHz           | -8 dB max      | -14.1 dB    | fast_cold  | met, extracted with routes |
| Collector current shift, -20 dBm TX tone  | 5 % max        | 2.73 %      | fast_cold  | met, extracted with routes |
| IIP3, 2.135 and 2.145 GHz                 | -10 dBm min    | -0.1 dBm    | slow_hot   | met, schematic             |
| Supply power with Iref, 20 samples        | 10 mW max      | 8.61 mW     | tt         | met, extracted with routes |
| Rollett K, high gain, 0.1 to 10 GHz       | 1 min          | 1.28        | fast_cold  | met, extracted with routes |
| Low-gain S21 at 2.14 GHz                  | -15 to -9 dB   | -12.6 dB    | slow_hot   | met, extracted with routes |
| Rollett K, low gain, 0.1 to 10 GHz        | 1 min          | 8.2         | fast_cold  | met, extracted with routes |
| Whole-circuit tone gain after mode cycle  | 11 dB min      | 13.3 dB     | slow_hot   | met, extracted with routes |
| IIP3, stretch                             | -5 dBm min     | -0.1 dBm    | slow_hot   | met, schematic             |
| Gain step, stretch                        | 24 dB min      | 26.1 dB     | slow_hot   | met, extracted with routes |
| Model against transistors, S21 at 2.14 GHz | 1 dB max      | 0.057 dB    | slow_cold  | met, model and extracted with routes |
| Logic bench failures                      | 0              | 0           | one run    | met, RTL in Icarus         |
| Unknown outputs after reset               | 0              | 0           | one run    | met, RTL in Icarus         |
| Setup slack, slow and fast, 5 % derate    | 0 ns min       | 3.00 ns     | one run    | met, stock flow            |
| Hold slack, slow and fast, 5 % derate     | 0 ns min       | 12.09 ns    | one run    | met, stock flow            |
| Violations after detailed routing         | 0              | 0           | one run    | met, stock flow            |

The project's own rows are listed below, from the same run.

| Row                                             | Limit        | Worst       | Corner     | Status                     |
|-------------------------------------------------|--------------|-------------|------------|----------------------------|
| High-gain S22, 2.11 to 2.17 GHz                 | -8 dB max    | -13.6 dB    | slow_hot   | met, extracted with routes |
| Vce peak under the TX tone                      | 1.6 V max    | 1.31 V      | fast_cold  | met, extracted with routes |
| IIP3 beside a -20 dBm TX tone at 1.92 GHz       | -5 dBm min   | -1.8 dBm    | slow_cold  | met, schematic             |
| IIP3 beside a -15 dBm TX tone, stretch          | -5 dBm min   | -10.6 dBm   | tt         | missed, schematic          |
| Current shift, -15 dBm at 1.92 and 1.98 GHz, stretch | 5 % max | 6.77 %      | fast_cold  | missed, extracted with routes |
| Vce peak, -15 dBm at 1.92 and 1.98 GHz, stretch | 1.6 V max    | 1.63 V      | fast_cold  | missed, extracted with routes |
| Edwards-Sinsky μ, high gain, 0.1 to 10 GHz      | 1 min        | 1.033       | fast_cold  | met, extracted with routes |
| Edwards-Sinsky μ, low gain, 0.1 to 10 GHz       | 1 min        | 1.57        | slow_hot   | met, extracted with routes |
| High-gain S21, 20 mismatch samples              | 11 dB min    | 14.8 dB     | tt         | met, extracted with routes |
| Low-gain S21, 20 mismatch samples               | -15 to -9 dB | -12.5 dB    | tt         | met, extracted with routes |
| K with both paths on, nine forced states        | 1 min        | 1.61        | slow_cold  | met, extracted with routes |
| μ with both paths on, nine forced states        | 1 min        | 1.07        | slow_cold  | met, extracted with routes |
| Phase margin of the Q2 and R2 loop              | 45° min      | 60°         | fast_cold  | met, extracted with routes |
| Start-up settling after a 1 µs vcc ramp, with Iref flowing before the ramp starts | 2 µs max | 0.67 µs | slow_cold  | met, extracted with routes |
| Model's Vce peak under the -20 dBm TX tone      | 1.6 V max    | 1.27 V      | fast_cold  | met, model                 |
| Rollett K, high gain, in the package            | 1 min        | 1.17        | fast_cold  | met, extracted with routes |
| Edwards-Sinsky μ, high gain, in the package     | 1 min        | 1.057       | slow_hot   | met, extracted with routes |
| Rollett K, low gain, in the package             | 1 min        | 8.0         | fast_cold  | met, extracted with routes |
| Edwards-Sinsky μ, low gain, in the package      | 1 min        | 1.36        | slow_hot   | met, extracted with routes |

The least high-gain K and μ on 50 Ω ports fall at the 10 GHz edge of the sweep (K 1.28 and μ 1.033 at fast_cold). The package rows hold K and μ from 0.1 to 10 GHz with pads, bond wires and the vss, vss_rf and vcc bonds of the datasheet's section 9, and the package bench prints the least μ from 10 to 20 GHz (1.015 or more) as indicative. In the package the high-gain S21 is 12.5 dB and the noise figure 3.19 dB at slow_hot, both printed and judged by no row. `make ground` sweeps the vss bond, and the datasheet's section 9.3 gives the rule: a vss bond of 0.10 to 1.25 nH with no inductance shared with vss_rf keeps high-gain μ at 1.02 or more at every corner, and shared inductance opens windows that it lists. The blocker rows put the ip3 bench's two tones beside a TX tone at 1.92 GHz. At -20 dBm the IIP3 holds -1.8 dBm or better. At -15 dBm Q1's collector saturates at every TX trough, and the three stretch rows there are missed and listed in signoff/pending with the design's IIP3 against a plain mirror, which `make blocker` records (datasheet, section 10). The function bench also prints the time in which both paths conduct at a change from high to low gain, which no row bounds. The state is held stable by the two rows with both paths on.

`signoff run signoff/lna_core.toml` in the work tree at commit 8b4e8bc gave zero DRC errors, an LVS match for the drawn core on the kit's KLayout deck, and SIGNOFF PASS. The core's area is 149,600 µm². Its own rows are computed from the drawing and measured once, not simulated, as the table lists. Each route is the metal and cut resistance at 27 C, typical sheet and cut figures.

| Row                                                        | Limit      | Figure  |
|------------------------------------------------------------|------------|---------|
| Resistance of the loop of Cbe and Q1, typical              | 0.5 Ω max  | 0.211 Ω |
| Input routes: rfin to Msi to Cin, Cin to lb_in, base, emit | 1.2 Ω max  | 0.673 Ω |
| coll pin to Q1's collectors                                | 1 Ω max    | 0.635 Ω |
| Q1's collectors to Cout                                    | 1 Ω max    | 0.792 Ω |
| Cout through Mso to rfout                                  | 1 Ω max    | 0.300 Ω |
| cfeed bypass to the vss pin                                | 0.3 Ω max  | 0.105 Ω |
| N+ areas beyond 20 µm of a substrate tie (LU.b)            | 0          | 0       |
| Metal1 wide-line spacing violations                        | 0          | 0       |
| Metal2 to Metal5 wide-line spacing violations              | 0          | 0       |
| TopMetal2 wide-line spacing violations                     | 0          | 0       |
| Via1 to TopVia2 cuts with a part outside their metals      | 0          | 0       |

The planted faults are listed below. In `signoff run signoff/lna.toml --only faults` in the work tree at commit a640643, the run of each of the five faults of signoff/lna.toml failed its row (that run was stopped before its clean reference had finished), and in `signoff run signoff/lna_core.toml` in the work tree at commit 8b4e8bc its three faults were caught. The two clamp patches were brought to the bias block's new vss_rf port.

| Fault                     | Slip                                                             | Caught by                   |
|---------------------------|------------------------------------------------------------------|-----------------------------|
| bias_off_from_hg          | the RTL drives bias_off from the high-gain decode                | row s21_hg                  |
| coil_loss_times_q         | the coil's series loss takes ωL times Q instead of ωL over Q       | row s21_hg                  |
| lc_to_vcc                 | Lc returned to vcc, bypassing the collector feed                 | row model_vce_peak (model)  |
| lg_without_delay          | the RTL's low-gain decode drops the delayed copy of hg           | row logic_bench             |
| clamp_on_hg_on            | the bias clamp drawn and wired on hg_on, schematic and layout    | row s21_hg                  |
| clamp_on_hg_on_schematic  | the same slip in the schematic of lna_core alone                 | LVS of lna_core             |
| cbe_base_vias             | base via arrays of the Cbe loop over a short piece of each strap | row cbe_loop (layout)       |
| topvia1_over_slit         | the lna_out column's TopVia1 array drawn across a Metal5 slit    | row cuts_in_metal (layout)  |

The model of gain, noise and IM3 reads the same route resistances as the netlist and agrees with the transistors within 0.12 dB on high-gain S21 at every corner. Its TX sweep (model/tx_sweep.txt) was made before the routes entered the netlist. It is within 18 % of the transistors' current shift at -25 and -20 dBm, reads high at -15 dBm and misses the fall at slow_cold there, as the datasheet's section 6 states.

## 4. Use

The sign-off tool `signoff` must be installed on the machine, with ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME, and the SG13G2 PDK under $PDK_ROOT. It signs off two configurations: signoff/lna.toml (kind models) holds the specification's rows on the whole circuit, and signoff/lna_core.toml (kind analog) holds DRC, LVS, the extraction and the layout rows of the drawn core. Only a run whose last line is SIGNOFF PASS is signed off. The Python packages are listed in requirements.txt.

| Command                  | Action                                                                     |
|--------------------------|----------------------------------------------------------------------------|
| `make layout`            | draws the core into build/gds/lna_core.gds with its route resistances, and writes its extracted netlist with the ESD cells and routes into build/extract |
| `make logic`             | runs the mode decoder through the stock OpenROAD flow into build/logic     |
| `make netlist`           | copies the decoder's transistor netlist from build/logic to circuit/       |
| `make plot`              | writes doc/lna_core.png from the drawn core                                |
| `make typical`           | runs the whole circuit at typical and prints its figures                   |
| `make test`              | runs the tests of the measurement, model, plot and rule scripts            |
| `make benches CORNER=tt` | runs every bench at one corner                                             |
| `make signoff`           | runs `signoff run` on every configuration in signoff/                      |
| `make crossings`         | runs the short benches at the crossing corners, outside CI                 |
| `make txsweep`           | runs bias_hold at -25, -20 and -15 dBm at every corner beside the model, outside CI, and writes model/tx_sweep.txt |
| `make curves`            | runs the benches of the datasheet's curves and writes the PNG files in doc/, outside CI |
| `make touchstone`        | writes Touchstone files of both modes at every corner into build/touchstone, outside CI |
| `make ground`            | sweeps the vss bond at four shared inductances and every corner in the package, outside CI, and writes datasheet/ground_sweep.txt and doc/ground_sweep.png |
| `make blocker`           | runs the blocker and ip3 benches of the design beside a plain mirror (R1 and R2 shorted in a copy, Iref searched for equal current) at every corner, three TX frequencies and -35 to -15 dBm, outside CI, and writes datasheet/blocker_sweep.txt and doc/blocker_sweep.png |

## 5. Files

The project is laid out as follows.

| Folder     | Contents                                                                 |
|------------|--------------------------------------------------------------------------|
| circuit/   | one hand-written SPICE subcircuit per block; lna_ctrl.sp is generated by flow/write_spice.py |
| layout/    | the core's drawing script with its route count, the ESD trace and the extraction script, the LU.b and wide-metal rule script, the plot |
| rtl/       | the mode decoder in SystemVerilog                                        |
| flow/      | the stock OpenROAD flow's configuration, SDC, hook and script, and the netlist writer |
| benches/   | ngspice benches, the decoder's Icarus testbench, the model bench, the curves configuration, the plain-mirror patch of the blocker sweep |
| measure/   | post steps of the benches (numpy, scipy, scikit-rf)                      |
| model/     | the model of gain, noise, IM3 and the TX hold, with its own description and the TX sweep table |
| datasheet/ | the scripts of the datasheet's curves, its table of characteristics and the Touchstone files |
| tests/     | tests of the scripts, the model's parameter cases and planted faults     |
| signoff/   | sign-off configurations, the locked limits and the open items            |
| crossings/ | configuration of the crossing corners, run outside CI                    |
| doc/       | datasheet, design review, design notes and their plots                   |