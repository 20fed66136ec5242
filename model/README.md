# model: two-port model of the LNA

## 1. Design

The model computes the high-gain S-parameters, noise figure and IIP3 of the LNA from the
equations of its parts, and the collector current, gain and IIP3 under a TX leakage tone
from 1.92 to 1.98 GHz. Every part is a lumped two-terminal branch or Q1's hybrid-π, joined in one nodal
admittance matrix at each frequency. S-parameters come from the two-port Y of rfin and
rfout with every inner node eliminated. The noise figure sums the output noise of every
source against that of a 50 Ω source at 290 K. IM3 follows the method of nonlinear
currents on the same network. Under the TX tone, Q1's junctions of the kit's VBIC card are
solved in the same network by harmonic balance (section 5).

Q1 is a hybrid-π with rb, rπ, Cπ, Cμ, gm, re, ro and the collector-substrate branch
(Ccs in series with Rsub). gm is held at Ic/(nf·kT/q), with nf of the kit's VBIC card,
because gm and re cannot be told apart in Y at these frequencies. The model bench fits the
other elements to the Y-parameters of Q1's four npn13G2 instances alone, without Cbe,
from 0.2 to 10 GHz at Q1's own Vbe and Vce in the whole circuit. A second fit 2 mV higher
gives τF, the part of Cπ that follows the collector current.

The drawn core's routes are resistors of their own in the network, each with its thermal
noise, at the resistance that layout/lna_core.py writes to build/gds/lna_core_routes.toml.
The file gives each route at 27 C and its temperature coefficient, and the model takes it
at the corner's temperature, R = ohm·(1 + tc1·(T − 27 C)). The extracted netlist carries
the same resistors, so model_agreement compares like with like. rfin and lna_in sit in
series with Msi, lna_out and rfout in series with Mso, and the Π shunts of each switch stay
at its outer ends. lb_in lies between Cin and Lb. The base, emitter and collector each
have a pin node, where the coils attach, and a hub. The base, emit and coll routes join
the pin to the hub, and from the hub base_q1, emit_q1 and coll_q1 lead to Q1 while
base_cbe, emit_cbe and coll_cout lead to the plates of Cbe and Cout. vss_return lies in
series with the cfeed bypass. The node-B bypass shares that return in the drawing, but the
model leaves it out, because Lchk isolates node B at RF. The route inductance in the file
is not read.

## 2. Parameters

`benches/model.sh` is the command bench `model` of signoff/lna.toml. At each corner it
runs the block simulations below through the corner's header, fits them with
`python3 -m model.fit` and writes params.toml in the run folder. The extracted lna_core
names no devices, so Q1, the bias cell and the attenuator are simulated from their
schematic block files, which the script includes itself. The bench reads the routes from
build/gds/lna_core_routes.toml of the project's root before it simulates anything, and
model.fit copies them into params.toml. The table lists the sections of the parameter file
and their sources.

| Section    | Contents                                              | Simulation                                                        |
|------------|-------------------------------------------------------|-------------------------------------------------------------------|
| q1         | hybrid-π, τF, Ic, Ib, r_b_noise                       | Q1 alone, .sp at two bias points and .noise, at Q1's own Vbe and Vce in the whole circuit |
| operating  | Vbe and Vce at Q1's terminals, Ie of Q1               | whole circuit on the extracted core, .op, with the pins' voltages less the DC drops across the base, emitter and collector routes |
| bias       | source resistance at the base, Ic1 per injected base current, bias cell impedance from chk | whole circuit, .dc of a current into the base; bias.sp, .ac from chk |
| coils      | L and series R of Lb, Le, Lc, Lchk                    | coil of the netlist with the values of lna.sp, .ac                |
| capacitors | C and series R of Cin, Cout, Cbe                      | the MIM lines of lna_core.sp and gain_stage.sp, .ac               |
| feed       | Rc, bypass C and its series R, DC resistance from the supply to the collector | the feed lines of lna_core.sp, .ac at 1 MHz and 2.14 GHz; whole circuit, .op |
| switches   | Π of Msi and Mso at 2.14 GHz with the pin returns     | attenuator.sp at the whole circuit's gate levels, 4-port .sp      |
| avalanche  | avc1, avc2, pc, mc, tavc, tnom, eaic                  | read from the npn13G2 card of the PDK, never fitted               |
| junction   | nf, nei, xis, xii, ea, eaie, ikf and rth of Q1        | read from the npn13G2 card, ikf and rth at Q1's Nx and device count from q1.sp |
| routes     | ohm at 27 C and tc1 of every route                    | read from the routes file of the drawn core, never fitted        |
| card       | the npn13G2 card's reverse, base-collector, substrate and epi terms for Q1's devices together | read from the card, never fitted |
| intrinsic  | Q1's inner Vbei and Vbci, the drop across rci, rcx, the temperature rise | Q1 alone, .op, from the VBIC instance of its first device |
| loads      | estimated wire loads, only on the schematic core      | read from benches/wire_loads.inc                                  |

r_b_noise is the base resistance as its thermal noise shows. It is set so that the model
of Q1 alone between 50 Ω terminations gives the noise factor of Q1's own .noise run at
2.14 GHz, because the base resistance fitted to Y (2.2 to 2.6 Ω) is lower than the one
whose noise the VBIC card gives (3.4 to 5.6 Ω). A missing file, a header that does not
match, a value that is not a number, a route that the routes file lacks or that the model
does not place, or a hybrid-π fit worse than 5 % rms stops the bench with one line on
stderr and exit status 1.

`signoff sim signoff/lna.toml model --schematic --at schematic=1` runs the bench on the
schematic core, as the ip3 and blocker benches do. The model then takes every route at
0.1 mΩ, so Q1 is biased at the pins' voltages, and it adds the wire loads of
benches/wire_loads.inc as shunt capacitors at the nodes that they name. The load at node B
adds to the bias cell's decoupling. The eap of the substrate current is not in the card, and
ngspice's VBIC default of 1.12 eV is used.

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
| tx_ic_shift_pct          | Model collector DC current shift under -20 dBm at 1.95 GHz, the TX tone alone, signed | % |
| tx_vce_peak_v            | Model Vce peak at the pins under the same tone                   | V    |
| s21_hg_transistor_db     | Transistor S21 at 2.14 GHz                                       | dB   |
| s11_hg_max_transistor_db | Transistor S11, worst from 2.11 to 2.17 GHz                      | dB   |
| nf_transistor_db         | Transistor NF, worst from 2.11 to 2.17 GHz                       | dB   |

Row model_agreement of the specification holds s21_error_db to 1 dB, and the row
model_vce_peak of the project holds tx_vce_peak_v to the card's 1.6 V.

## 4. Results

The table lists the figures of the model bench at each corner from `signoff sim
signoff/lna.toml model` on the extracted core with the drawn routes in the netlist and the
same routes in the model, in the work tree at commit ad963d7 (with R1's bypass).

| Figure                          | tt     | slow_cold | slow_hot | fast_cold |
|---------------------------------|--------|-----------|----------|-----------|
| S21 error (dB)                  | 0.055  | 0.057     | 0.045    | 0.054     |
| Model S21 (dB)                  | 15.03  | 14.82     | 13.50    | 16.25     |
| Transistor S21 (dB)             | 14.97  | 14.76     | 13.45    | 16.20     |
| Model S11, worst (dB)           | -21.6  | -24.6     | -18.1    | -18.2     |
| Transistor S11, worst (dB)      | -16.1  | -19.1     | -16.3    | -14.1     |
| Model NF, worst (dB)            | 1.96   | 1.98      | 2.83     | 1.37      |
| Transistor NF, worst (dB)       | 2.11   | 2.11      | 2.99     | 1.51      |
| Model IIP3 (dBm)                | 2.8    | 2.5       | 2.0      | 2.8       |
| Model shift at -20 dBm (%)      | 1.56   | 1.06      | 0.40     | 4.06      |
| Model Vce peak at -20 dBm (V)   | 1.12   | 1.01      | 0.97     | 1.27      |

The model's noise figure is 0.13 to 0.16 dB below the transistors', and its S11 nulls read
1.8 to 5.6 dB deeper. Its IIP3 is 2.1 dB above the worst schematic figure of the ip3 bench
(-0.1 dBm at slow_hot). The bias cell's fit now starts from R1 at the lowest frequency and
1 pF across it, because with R1's bypass the old start traded R1's pole for node B's.

Before the routes were drawn into the netlist, a check was made on a copy of the extracted core with the first drawing's routes
inserted by hand at the splits of section 1 (from tests/cases/lna_core_routes.toml, tc1 of
0.0035 each), with the same routes file in the bench. The table compares it with the
previous model, which placed no route and biased Q1 at the pins' Vbe and Vce.

| Figure                               | tt     | slow_cold | slow_hot | fast_cold |
|--------------------------------------|--------|-----------|----------|-----------|
| Transistor S21 (dB)                  | 13.52  | 13.69     | 11.90    | 14.79     |
| Model S21 with the routes (dB)       | 13.69  | 13.81     | 12.02    | 15.01     |
| S21 error with the routes (dB)       | 0.16   | 0.12      | 0.12     | 0.21      |
| Previous model's S21 (dB)            | 15.97  | 15.65     | 14.68    | 16.96     |
| S21 error of the previous model (dB) | 2.45   | 1.96      | 2.78     | 2.16      |
| Transistor NF, worst (dB)            | 2.69   | 2.62      | 3.80     | 1.91      |
| Model NF, worst (dB)                 | 2.52   | 2.47      | 3.61     | 1.75      |

Most of the remaining error at tt comes from the base and emitter routes. With only those
inserted, their DC drop lowers Ic from 6.29 to 5.76 mA, which costs the transistors 0.22 dB
and the model 0.23 dB, while their resistance at RF costs the transistors 0.27 dB and the
model 0.18 dB.

## 5. TX hold

### 5.1 Junctions

Q1's four devices are one device with the branches of the npn13G2 card between its inner
nodes bi, ei, ci and cx: the transfer current (If − Ir)/qb with ikf, ikr and the Early
factor q1 of the emitter's depletion charge, the base-emitter current (ibei, iben), the
intrinsic base-collector current (ibci, ibcn) less the weak avalanche, the extrinsic
base-collector current (ibeip, ibenp) and the substrate transfer current (isp) from bi to
cx, and the current in rci with the card's Kull terms (gamm, vo, hrcf). The diffusion
charges are τF·Itzf and tr·Itzr. rb, re, rcx, ro, Cμ, Ccs and the rest of Cπ stay linear,
and re is set so that 1/gm + re keeps its fitted value with the branches' own gm.

Every saturation current follows the card's temperature mapping at the device's
temperature. is and ibei carry the process corner, so they are set such that the
branches carry Q1's simulated Ic and Ib at the inner voltages of the Q1 run, and rcx is the
drop from the collector to ci in that run less the drop across rci. Against ngspice's
operating points of Q1 at Vbe 0.83 V and Vce from 0.8 V down to 0.03 V
(tests/cases/q1_saturation.txt), where the base current nearly doubles, the branches give
Ib within 0.1 % and Ic within 0.3 %. The temperature moves by Rth times the change of Q1's
mean power.

### 5.2 Harmonic balance

At each frequency the network of section 1 is reduced to the four device nodes, with the
50 Ω source and load. The DC row holds the changes from the quiet point through the bias
source resistance at the base, the feed's DC resistance and Le. The node voltages over one
period of the fundamental are found by Newton's method on the conversion matrix, with the
step held to 50 mV.

The blocker bench adds two -30 dBm tones at 2.135 and 2.145 GHz, whose collector swing
of about 0.1 V each deepens the trough of the TX tone. They are one carrier whose amplitude
runs through the envelope 2A·|cos φ| at 5 MHz. The TX tone and the carrier are set on one
fundamental f0, TX = p·f0 and carrier = q·f0 within 10 MHz of 2.14 GHz (p/q of 9/10, 10/11
and 12/13 at 1.92, 1.95 and 1.98 GHz), with the TX tone's first five harmonics. The carrier
is solved at eight phases of the envelope. The DC node voltages are held over the
envelope, because R1 with the base's capacitance filters the 10 MHz beat, and are set so
that the device currents averaged over the envelope meet the DC network.

The tone gain and IM3 come from the carrier's output over the envelope. The rectified
currents' parts at 10 and 20 MHz move the DC node voltages through the network and the
pumped device at those frequencies, and the output's change with those voltages enters the
envelope as well. The output's parts at ±φ are the tones, those at ±3φ the IM3.

`make txsweep` runs the model bench once a corner on the schematic core, evaluates the
model at 1.92, 1.95 and 1.98 GHz from -35 to -15 dBm and without TX, and writes
tx_sweep.txt beside the design's rows of datasheet/blocker_sweep.txt. A shift outside 20 %
or 0.5 percentage points of the bench's is flagged shift_off. `--bench CORNER:GHZ:DBM` runs
up to twelve blocker points instead, two at a time. One sweep takes about 5 minutes on one
core.

### 5.3 Kull charge in ngspice

Driven by fixed periodic voltages that take it into saturation, Q1 alone in ngspice draws
a mean base current that grows as 1/h with the largest time step h. With Vbe
0.805 V + 20 mV and Vce 0.30 V ± 0.25 V at 1.92 GHz it draws 10.7, 11.7, 16.9, 23.7 and
43.5 µA with h of 5, 2, 0.5, 0.25 and 0.1 ps, which is 9.97 µA + 3.47 µA·ps/h. With the
card's qco set to 0, or with gamm set to 0, the same run gives 9.97 µA at 0.5 ps. The
excess is an error of ngspice's VBIC on the epi charge qco·K, not a physical current: it
has no limit as h shrinks. The model's branches give 8.99 µA against an extrapolated 8.94 µA
for a waveform of the tt point at -15 dBm.

The blocker bench is therefore read low wherever Q1 saturates. Its shift at -15 dBm and
1.92 GHz is +0.19 % at tt, and +1.85 % from a copy of the same deck with qco = 0 in a copy
of the card. At -20 dBm, where the trough stays near 0.19 V, the two agree (1.642 % and
1.644 %).

### 5.4 Agreement

The table was run before R1's bypass was drawn. It compares the model's shift with that of the blocker bench on the kit's card and
with copies of the bench run with qco = 0, in percent, and the gain and IIP3 of the bench on
the kit's card with the model's. At 1.98 GHz only the copy with qco = 0 was run, and its gain
and IIP3 are given.

| Corner    | TX (GHz, dBm) | Bench    | Bench, qco = 0 | Model  | Bench gain / model (dB) | Bench IIP3 / model (dBm) |
|-----------|---------------|----------|----------------|--------|-------------------------|--------------------------|
| tt        | 1.92, -35     | +0.237   | -              | +0.247 | 15.10 / 15.04           | 0.39 / 1.53              |
| tt        | 1.92, -20     | +1.642   | +1.644         | +1.700 | 14.91 / 14.90           | -1.0 / 1.5               |
| tt        | 1.92, -15     | +0.194   | +1.854         | +1.890 | 13.81 / 13.88           | -10.8 / -10.7            |
| tt        | 1.98, -15     | -        | +0.712         | +1.595 | 13.95 / 13.93           | -10.4 / -10.8            |
| slow_cold | 1.92, -20     | +1.056   | -              | +1.140 | 14.66 / 14.65           | -1.5 / 0.3               |
| slow_cold | 1.92, -15     | -3.630   | -1.205         | -1.011 | 13.35 / 13.37           | -10.3 / -9.8             |
| slow_hot  | 1.92, -20     | +0.391   | -              | +0.412 | 13.37 / 13.38           | -1.8 / 0.2               |
| slow_hot  | 1.92, -15     | -1.011   | -1.236         | -0.608 | 12.53 / 12.64           | -9.5 / -9.9              |
| fast_cold | 1.92, -20     | +4.475   | -              | +4.584 | 16.14 / 16.13           | -0.1 / 3.1               |
| fast_cold | 1.92, -15     | +4.181   | +8.145         | +8.243 | 14.74 / 14.73           | -11.1 / -10.0            |

Against the bench as it runs, the model meets the rule at -35 and -20 dBm and at slow_hot at
-15 dBm, and misses at -15 dBm at tt, slow_cold and fast_cold. Against the runs with
qco = 0 it misses at slow_hot at -15 dBm (0.63 points) and at tt at 1.98 GHz and -15 dBm
(0.88 points). At -15 dBm the shift turns on a trough of 0.07 to 0.08 V, where 10 mV of
swing moves the saturation current by a third. The model's Vce peak is 10 to 35 mV below
the bench's (1.500 V against 1.534 V at tt and 1.98 GHz), and it misses where the gap is
largest. The wire loads added 8 to 9 mV of peak and took the shift at tt and -15 dBm from
+2.27 % to +1.89 %.

The gain under the tones is within 0.15 dB of the bench's at every point. The IIP3 is within
1.1 dB of the bench's at -15 dBm, where saturation sets it, and 1.2 to 3.2 dB above it without
TX and at -20 dBm.

The model bench's own figures (section 4) take the TX tone alone on the extracted core. At
tt and -20 dBm the bias_hold bench gives +1.25 % from the supply current and +1.43 % from
the mean current in Lc, against the model's +1.45 %.

With R1's bypass, `make txsweep` compares the model with the 60 design points of
datasheet/blocker_sweep.txt in model/tx_sweep.txt (commit ad963d7). The model meets the
rule at 51 points, every point from -35 to -20 dBm included, and misses at -15 dBm at tt,
slow_cold and fast_cold, where the bench reads the step-dependent base current of section 5.3.
A copy of the bench with qco = 0 gives +0.97 % at tt, -15 dBm and 1.92 GHz, against
-0.72 % as it runs and the model's +1.06 %.

## 6. Limits

The switches are lumped at 2.14 GHz, so at the difference frequency and at twice the tone
they are taken as resistances with fixed shunt capacitances. Q1's self-heating, whose
thermal pole lies near 30 MHz, follows only the mean power, and is left out of the IM3 at
10 MHz. The nonlinearity of Cμ and of the depletion part of Cπ is left out of the IM3 and
of the harmonic balance, and so is vef. The in-band carrier sits up to 10 MHz from 2.14 GHz,
and the DC node voltages do not follow the envelope when the mean current is found. The
model bench's own IIP3 figure still comes from the Volterra series of section 1 at the
quiet point.
