# SG13G2 receive LNA for WCDMA band I

## 1. Description

This is hard IP for the receive low-noise amplifier of a WCDMA band I transceiver on IHP SG13G2. A single common-emitter npn13G2 stage with inductive emitter degeneration covers 2.11 to 2.17 GHz in high gain, and a MOS switched Π attenuator gives a low-gain mode near -12 dB. The stage is biased by a resistor-and-inductor predistortion network. Q2 with N2 emitters and base resistor R2 feeds Q1 with N1 emitters through R1 and an RF choke, with the asymmetric ballast R1·N1 = α·R2·N2 (α = 1.27). The drop across R1 rises with the rectified base current, so the operating point holds while transmitter leakage arrives through the duplexer.

Cbe (2 pF) sits across the base and emitter of Q1, and a 60 Ω collector feed Rc, bypassed at cfeed, keeps the collector peak low under the TX tone. The supply is 1.14 to 1.26 V and the temperature range is -20 to 85 C. Iref is a DC current from the transceiver. The four coils are lumped models with a Q of 10 and sit outside the core.

```
                                                           vcc
                                                            |
                                                            Rc
                                                            |  cfeed
                                                            Lc
           hg_on                                            |               hg_on
 rfin --+--[Msi]-- Cin -- Lb --+-- base --[Q1, N1]-- coll --+-- Cout --[Mso]--+-- rfout
        |                      |              |                               |
       10k                   Lchk           emit -- Le -- gnd                 2k
        |                      |                                              |
       gnd    iref -- bias -- R1                                             gnd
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
| gnd   | supply    | ground                                               |

## 3. Results

The figures below are the worst over the four corners of the specification (tt, slow_cold, slow_hot and fast_cold) from `signoff run signoff/lna.toml` in .ci/run on a clean clone of commit c749503, on the schematic transistors with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted netlist, and no model figure exists yet.

| Row                                       | Limit          | Worst       | Corner     | Status            |
|-------------------------------------------|----------------|-------------|------------|-------------------|
| High-gain S21 at 2.14 GHz                 | 11 dB min      | 14.1 dB     | slow_hot   | met, schematic    |
| High-gain NF, 2.11 to 2.17 GHz            | 3.5 dB max     | 3.00 dB     | slow_hot   | met, schematic    |
| High-gain S11, 2.11 to 2.17 GHz           | -8 dB max      | -12.1 dB    | slow_hot   | met, schematic    |
| Collector current shift, -20 dBm TX tone  | 5 % max        | 3.7 %       | fast_cold  | met, schematic    |
| IIP3, 2.135 and 2.145 GHz                 | -10 dBm min    | -0.9 dBm    | slow_hot   | met, schematic    |
| Supply power with Iref, 20 samples        | 10 mW max      | 8.62 mW     | tt         | met, schematic    |
| Rollett K, high gain, 0.1 to 10 GHz       | 1 min          | 1.50        | fast_cold  | met, schematic    |
| Low-gain S21 at 2.14 GHz                  | -15 to -9 dB   | -12.4 dB    | slow_hot   | met, schematic    |
| Rollett K, low gain, 0.1 to 10 GHz        | 1 min          | 8.2         | fast_cold  | met, schematic    |
| Whole-circuit tone gain after mode cycle  | 11 dB min      | 14.0 dB     | slow_hot   | met, schematic    |
| High-gain S22, 2.11 to 2.17 GHz (own row) | -8 dB max      | -10.8 dB    | fast_cold  | met, schematic    |
| Vce peak under the TX tone (own row)      | 1.6 V max      | 1.30 V      | fast_cold  | met, schematic    |
| IIP3, stretch                             | -5 dBm min     | -0.9 dBm    | slow_hot   | met, schematic    |
| Gain step, stretch                        | 24 dB min      | 26.5 dB     | slow_hot   | met, schematic    |

The model, the mode decoder's RTL and flow, and the layout are not built yet. signoff/pending lists them with every other open item.

## 4. Use

The sign-off tool `signoff` must be installed on the machine, with ngspice 45 and the SG13G2 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. The Python packages are listed in requirements.txt.

| Command                  | Action                                                        |
|--------------------------|---------------------------------------------------------------|
| `make typical`           | runs the whole circuit at typical and prints its figures     |
| `make test`              | runs the tests of the measurement package                    |
| `make benches CORNER=tt` | runs every bench at one corner                                |
| `make signoff`           | runs `signoff run signoff/lna.toml` over every corner         |

## 5. Files

The project is laid out as follows.

| Folder         | Contents                                                              |
|----------------|-----------------------------------------------------------------------|
| circuit/       | one hand-written SPICE subcircuit per block                           |
| benches/       | ngspice benches, one per figure group                                 |
| measure/       | post steps of the benches (numpy, scipy, scikit-rf)                   |
| tests/         | tests of the measurement package and planted faults                   |
| signoff/       | sign-off configuration, the locked limits and the open items          |
| doc/           | design review and design notes                                        |
