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

r_b_noise is the base resistance as its thermal noise shows. It is set so that the model
of Q1 alone between 50 Ω terminations gives the noise factor of Q1's own .noise run at
2.14 GHz, because the base resistance fitted to Y (2.2 to 2.6 Ω) is lower than the one
whose noise the VBIC card gives (3.4 to 5.6 Ω). A missing file, a header that does not
match, a value that is not a number, a route that the routes file lacks or that the model
does not place, or a hybrid-π fit worse than 5 % rms stops the bench with one line on
stderr and exit status 1.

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

The table lists the figures of the model bench at each corner from `signoff sim
signoff/lna.toml model` in the work tree at commit dc4d1e8, on the extracted core with the
drawn routes in the netlist and the same routes in the model.

| Figure                          | tt     | slow_cold | slow_hot | fast_cold |
|---------------------------------|--------|-----------|----------|-----------|
| S21 error (dB)                  | 0.096  | 0.090     | 0.067    | 0.119     |
| Model S21 (dB)                  | 14.85  | 14.67     | 13.27    | 16.12     |
| Transistor S21 (dB)             | 14.76  | 14.59     | 13.20    | 16.00     |
| Model S11, worst (dB)           | -14.3  | -15.5     | -13.1    | -13.8     |
| Transistor S11, worst (dB)      | -12.2  | -13.8     | -12.3    | -11.2     |
| Model NF, worst (dB)            | 2.09   | 2.14      | 3.05     | 1.44      |
| Transistor NF, worst (dB)       | 2.27   | 2.29      | 3.22     | 1.60      |
| Model IIP3 (dBm)                | 1.5    | 1.4       | 0.9      | 1.9       |
| Model shift at -20 dBm (%)      | 1.26   | 0.72      | 0.30     | 3.56      |
| Model Vce peak at -20 dBm (V)   | 1.12   | 1.01      | 0.97     | 1.27      |

The model's noise figure is 0.15 to 0.18 dB below the transistors', and its S11 reads 0.7 to
2.6 dB better. Its IIP3 is about 1.6 dB above the worst schematic figure of the ip3 bench
(-0.7 dBm at slow_hot). The S21 error was 0.05 dB at most before the cfeed bypass got its
3 Ω damping resistor and the core its vss_rf pin. The cause of the rise was not traced. The TX sweep table, model/tx_sweep.txt, was made
before the routes entered the netlist and the model and has not been run again.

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

Under a pure voltage drive the junction current averages I0(x) times its quiet value,
where x is the junction amplitude over the slope voltage vt = nf·kT/q. The rise lowers the
DC junction voltage by s·vt through the source resistance Rs at the base and through re and
Le. If the base and collector currents rose alike, this would give the hold equation

    ln(1 + δ) + k·δ = ln I0(x),   k = [Ib·(Rs + R_rb) + Ie·(re + R_re + R_Le)]/vt,

where R_rb is the sum of the base and base_q1 routes and R_re that of emit and emit_q1.

The card parts the two currents, and the model follows the card in three terms, each
derived in the docstring of hold.tone_point:

- The high-injection knee (ikf) compresses the collector current. The fit holds gm at Ic/vt,
  so the card's junction amplitude is x·(1 + 2w)/(1 + w) with w = Ic/ikf, and the
  collector's mean is taken over the cycle through If/qb.
- The base current has its own ideality nei, so it rectifies with x·nf/nei of the card's
  amplitude and follows the DC shift by nf/nei. Because the knee compresses only the
  collector, the base current rises more than the collector current, and Rs holds the
  collector harder than the hold equation says.
- Q1 cools under the tone, because the power that it delivers to the load comes out of its
  dissipation. Its temperature moves by Rth·ΔP, and the card's temperature slopes of is
  and ibei move both currents. Since the base current warms with the collector current,
  Rs cancels most of the effect.

Rs is the source resistance of the injection run at the base pin, and the collector's DC
falls by ΔIc times the whole circuit's DC resistance from the supply to the coll pin, the
coll and coll_q1 routes, R_re and R_Le. The card's weak
avalanche adds a current Ic(t)·avc1·vl·exp(-avc2·vl^(mc - 1)) into the base, at the
collector-base voltage that the linear network gives at 1.95 GHz, and the collector's mean
loses the reverse transport current If·exp(-Vce/VT) where the trough nears zero. The swing
is that of the quiet bias, so the model does not clip the collector once Q1 saturates.

`make txsweep` runs bias_hold on the extracted core at -25, -20 and -15 dBm at every
corner, three runs at a time, beside the model's curve from -35 to -15 dBm, and writes
tx_sweep.txt. A run that fails stays in the table with its reason. The tone level is the
parameter tone_emf of benches/bias_hold.sp, whose default is the -20 dBm of the bench.
One sweep takes about 35 minutes on three cores. `make txsweep REUSE=1` reads the bias_hold
points already in build/txsweep and reruns only the model bench, in about a minute.

The table below compares the model with the bias_hold runs of the committed tx_sweep.txt.

| Corner    | Shift at -25 dBm, bench / model (%) | Shift at -20 dBm, bench / model (%) | Shift at -15 dBm, bench / model (%) | Vce peak at -15 dBm, bench / model (V) |
|-----------|-------------------------------------|-------------------------------------|-------------------------------------|----------------------------------------|
| tt        | 0.36 / 0.39                         | 1.25 / 1.29                         | 2.87 / 4.32                         | 1.411 / 1.422                          |
| slow_cold | 0.24 / 0.22                         | 0.80 / 0.72                         | -0.22 / 1.79                        | 1.284 / 1.303                          |
| slow_hot  | 0.09 / 0.09                         | 0.30 / 0.30                         | 0.29 / 1.00                         | 1.217 / 1.233                          |
| fast_cold | 0.93 / 1.10                         | 3.32 / 3.71                         | 8.26 / 10.97                        | 1.614 / 1.614                          |

At -25 and -20 dBm the model is within 18 % of the transistors at every corner. At -15 dBm it stays 1.3 to 3.5 times high. At slow_cold the transistors'
current falls at -15 dBm, where the model's Vce trough reaches 0.07 V, and the model keeps
the wrong sign, because it neither clips the collector nor counts the drop across the
card's collector resistances, which saturates the internal junction earlier.

bias_hold takes the collector current from the supply current. Under the tone at tt and
-20 dBm the mean current in Lc rises by 1.43 % while the supply current rises by 1.25 %,
although both carry the same DC and the decoder draws nothing. The 11.5 µA between them is
likely the error of the gear integration on the RF current of the collector network, so
the bench's shift should be read to about 0.2 percentage points.

## 6. Limits

The switches are lumped at 2.14 GHz, so at the difference frequency and at twice the tone
they are taken as resistances with fixed shunt capacitances. Q1's self-heating, whose
thermal pole lies near 30 MHz, is left out of the IM3 at 10 MHz. The nonlinearity of Cμ
and of the depletion part of Cπ is left out of the IM3.
