# model: two-port model of the LNA

## 1. Design

The model computes the high-gain S-parameters, noise figure and IIP3 of the LNA from the
equations of its parts, and the collector current and gain under a TX leakage tone at
1.95 GHz. Every part is a lumped two-terminal branch or Q1's hybrid-π, joined in one nodal
admittance matrix at each frequency. S-parameters come from the two-port Y of rfin and
rfout with every inner node eliminated. The noise figure sums the output noise of every
source against that of a 50 Ω source at 290 K. IM3 follows the method of nonlinear
currents on the same network, and the TX hold solves the hold equation of the bias network
(section 5).

Q1 is a hybrid-π with rb, rπ, Cπ, Cμ, gm, re, ro and the collector-substrate branch
(Ccs in series with Rsub). gm is held at Ic/(nf·kT/q), with nf of the kit's VBIC card,
because gm and re cannot be told apart in Y at these frequencies. The model bench fits the
other elements to the Y-parameters of Q1's four npn13G2 instances alone, without Cbe,
from 0.2 to 10 GHz at the whole circuit's Vbe and Vce. A second fit 2 mV higher gives
τF, the part of Cπ that follows the collector current.

## 2. Parameters

`benches/model.sh` is the command bench `model` of signoff/lna.toml. At each corner it
runs the block simulations below through the corner's header, fits them with
`python3 -m model.fit` and writes params.toml in the run folder. The extracted lna_core
names no devices, so Q1, the bias cell and the attenuator are simulated from their
schematic block files, which the script includes itself. The table lists the sections of
the parameter file and their sources.

| Section    | Contents                                              | Simulation                                                        |
|------------|-------------------------------------------------------|-------------------------------------------------------------------|
| q1         | hybrid-π, τF, Ic, Ib, r_b_noise                       | Q1 alone, .sp at two bias points and .noise, at the whole circuit's Vbe and Vce |
| operating  | Vbe, Vce, Ie of Q1                                    | whole circuit on the extracted core, .op                          |
| bias       | source resistance at the base, Ic1 per injected base current, bias cell impedance from chk | whole circuit, .dc of a current into the base; bias.sp, .ac from chk |
| coils      | L and series R of Lb, Le, Lc, Lchk                    | coil of the netlist with the values of lna.sp, .ac                |
| capacitors | C and series R of Cin, Cout, Cbe                      | the MIM lines of lna_core.sp and gain_stage.sp, .ac               |
| feed       | Rc, bypass C and its series R                         | the feed lines of lna_core.sp, .ac at 1 MHz and 2.14 GHz          |
| switches   | Π of Msi and Mso at 2.14 GHz with the pin returns     | attenuator.sp at the whole circuit's gate levels, 4-port .sp      |
| avalanche  | avc1, avc2, pc, mc, tavc, tnom, eaic                  | read from the npn13G2 card of the PDK, never fitted               |

r_b_noise is the base resistance as its thermal noise shows. It is set so that the model
of Q1 alone between 50 Ω terminations gives the noise factor of Q1's own .noise run at
2.14 GHz, because the base resistance fitted to Y (2.2 to 2.6 Ω) is lower than the one
whose noise the VBIC card gives (3.4 to 5.6 Ω). A missing file, a header that does not
match, a value that is not a number or a hybrid-π fit worse than 5 % rms stops the bench
with one line on stderr and exit status 1.

## 3. Figures

`python3 -m model PARAMS [--sparam FILE] [--noise FILE]` prints the figures below, one
`name = value` line each. The transistor figures come from the whole circuit's .sp run
and from benches/noise.sp, both on the extracted core, read with measure.sparam and
measure.noise.

| Figure                   | Definition                                                       | Unit |
|--------------------------|------------------------------------------------------------------|------|
| s21_error_db             | \|model S21 - transistor S21\| at 2.14 GHz, with --sparam         | dB   |
| s21_hg_db                | Model S21 at 2.14 GHz                                            | dB   |
| s11_hg_max_db            | Model S11, worst of seven points from 2.11 to 2.17 GHz           | dB   |
| nf_db                    | Model NF, worst of the same seven points                         | dB   |
| iip3_dbm                 | Model IIP3, tones at 2.135 and 2.145 GHz, worse side             | dBm  |
| tx_ic_shift_pct          | Model collector DC current shift under -20 dBm at 1.95 GHz, signed | %  |
| tx_vce_peak_v            | Model Vce peak under the same tone                               | V    |
| s21_hg_transistor_db     | Transistor S21 at 2.14 GHz                                       | dB   |
| s11_hg_max_transistor_db | Transistor S11, worst from 2.11 to 2.17 GHz                      | dB   |
| nf_transistor_db         | Transistor NF, worst from 2.11 to 2.17 GHz                       | dB   |

Row model_agreement of the specification holds s21_error_db to 1 dB, and the row
model_vce_peak of the project holds tx_vce_peak_v to the card's 1.6 V.

## 4. Results

The table lists the figures of `signoff sim signoff/lna.toml model --corner CORNER` at
each corner, about 10 s of CPU each.

| Figure                          | tt     | slow_cold | slow_hot | fast_cold |
|---------------------------------|--------|-----------|----------|-----------|
| S21 error (dB)                  | 0.04   | 0.04      | 0.02     | 0.05      |
| Model S21 (dB)                  | 15.54  | 15.27     | 14.10    | 16.69     |
| Transistor S21 (dB)             | 15.50  | 15.23     | 14.07    | 16.64     |
| Model S11, worst (dB)           | -13.8  | -14.9     | -12.5    | -13.4     |
| Transistor S11, worst (dB)      | -12.8  | -14.1     | -12.0    | -12.3     |
| Model NF, worst (dB)            | 1.99   | 2.06      | 2.91     | 1.37      |
| Transistor NF, worst (dB)       | 2.14   | 2.20      | 3.07     | 1.49      |
| Model IIP3 (dBm)                | 1.5    | 1.4       | 0.8      | 2.0       |
| Model shift at -20 dBm (%)      | 1.9    | 1.3       | 0.8      | 4.7       |
| Model Vce peak at -20 dBm (V)   | 1.15   | 1.04      | 1.00     | 1.31      |

The model's noise figure stays 0.12 to 0.16 dB below the transistors'. The model's IIP3
is about 1.7 dB above the worst schematic figure of the ip3 bench (-0.9 dBm at slow_hot).

## 5. TX hold

Under a pure voltage drive the junction current averages I0(x) times its quiet value,
where x is the junction amplitude over VT. The extra base and emitter currents lower the
DC Vbe through the source resistance at the base and through re and Le, which gives the
hold equation

    ln(1 + δ) + k·δ = ln I0(x) + <Iavl>·Rs/VT,   k = [Ib·Rs + Ie·(re + R_Le)]/VT.

Rs is the source resistance of the injection run. <Iavl> is the mean over one cycle of the
card's weak-avalanche current, Ic(t)·avc1·vl·exp(-avc2·vl^(mc - 1)), at the collector-base
voltage that the linear network gives at 1.95 GHz. The collector's mean also loses the
reverse transport current If·exp(-Vce/VT) where the trough nears zero. hold.py derives
these terms in its docstring. The swing is that of the quiet bias, so the model does not
clip the collector once Q1 saturates.

`make txsweep` runs bias_hold on the extracted core at -25, -20 and -15 dBm at every
corner, three runs at a time, beside the model's curve from -35 to -15 dBm, and writes
tx_sweep.txt. A run that fails stays in the table with its reason. The tone level is the
parameter tone_emf of benches/bias_hold.sp, whose default is the -20 dBm of the bench.
One sweep takes about 35 minutes on three cores.

The table below compares the model with the bias_hold runs of the committed
tx_sweep.txt at -20 and -15 dBm.

| Corner    | Shift at -20 dBm, bench / model (%) | Shift at -15 dBm, bench / model (%) | Vce peak at -15 dBm, bench / model (V) |
|-----------|-------------------------------------|-------------------------------------|----------------------------------------|
| tt        | 1.25 / 1.94                         | 2.87 / 6.63                         | 1.411 / 1.441                          |
| slow_cold | 0.80 / 1.33                         | -0.22 / 3.73                        | 1.284 / 1.311                          |
| slow_hot  | 0.30 / 0.77                         | 0.29 / 2.40                         | 1.217 / 1.238                          |
| fast_cold | 3.32 / 4.68                         | 8.26 / 17.89                        | 1.614 / 1.657                          |

The collector peak agrees within 0.05 V at every point, so the swing of the linear
network holds up to -15 dBm. The current shift does not. The model is 1.5 to 2.7 times
high already at -25 dBm, where avalanche is negligible, so the hold equation itself
misses a mechanism that the card holds. Two are likely and neither is in the model: the
card's high-injection knee (ikf), which weakens the rectification by roughly 4·Ic/ikf,
and the cooling of Q1 under the tone, because the power delivered to the load comes out
of the device's dissipation. Both are estimates, not simulated. At slow_cold the
transistors' current falls at -15 dBm, where the model's Vce trough reaches 0.07 V, and
the model's reverse transport term is too weak to show it.

## 6. Limits

The switches are lumped at 2.14 GHz, so at the difference frequency and at twice the tone
they are taken as resistances with fixed shunt capacitances. Q1's self-heating, whose
thermal pole lies near 30 MHz, is left out of the IM3 at 10 MHz. The nonlinearity of Cμ
and of the depletion part of Cπ is left out of the IM3.
