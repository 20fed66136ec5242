# measure: post steps of the LNA benches

## 1. Design

Every module reads one or two files written by ngspice `wrdata` and prints
its figures on stdout, one `name = value` line each with four decimals.
Decks must set `wr_singlescale` and `wr_vecnames`, so that the file holds one
header line of vector names and the scale in its first column. A complex
vector takes two columns (real, imaginary) under the same name. Columns are
taken by position, and the header must hold exactly the columns listed below.

A module never prints a figure it could not measure. On a missing or
unreadable file, a missing header, a wrong column count, a cell that is not
a number, a NaN, too few points, a band or window that the data does not
cover, or a figure that comes out infinite, it prints one line on stderr,
nothing on stdout, and exits with status 1. Usage errors exit with status 2.

measure.ground is the exception. It reads hg_N.txt and lg_N.txt for N = 0 to
30 (vss bond N x 0.05 nH) and writes a table with one row per step and mode.
A step whose file is missing or unreadable is recorded as failed in the table
and counted in failed_steps. It fails only when no step can be read.

The modules are run from the top of the working tree, for example
`python3 -m measure.sparam --hg hg.txt`. They need numpy, scipy and
scikit-rf.

## 2. Commands

The command lines and the columns they read are listed below. Frequencies
are in hertz, times in seconds, currents in amperes.

| Module    | Command                                                            | Columns                          |
|-----------|--------------------------------------------------------------------|----------------------------------|
| sparam    | `measure.sparam --hg FILE [--lg FILE]`                             | frequency, S11, S21, S12, S22    |
| sparam    | `measure.sparam --both FILE [FILE ...]`                            | frequency, S11, S21, S12, S22    |
| ground    | `measure.ground --lshared NH --lreturn NH --out FILE FOLDER`       | frequency, S11, S21, S12, S22    |
| loop      | `measure.loop --node FILE --base FILE`                             | frequency, v(node B), v(Q2 base) |
| noise     | `measure.noise [--rs OHM] [--band LOW HIGH] FILE`                  | frequency, inoise_spectrum       |
| spectrum  | `measure.spectrum gain --tone F --window W [--name N] FILE`        | time, v(src), v(out)             |
| spectrum  | `measure.spectrum ip3 --f1 F1 --f2 F2 --window W FILE`             | time, v(src), v(out)             |
| waveform  | `measure.waveform hold --quiet T0 T1 --tone T2 T3 FILE`            | time, i(vcc), v(coll), v(emit)   |
| waveform  | `measure.waveform power --window T0 T1 --vdd V FILE`               | time, i(vcc), i(iref)            |
| waveform  | `measure.waveform settle --final T0 T1 [--band PERCENT] FILE`      | time, current                    |
| waveform  | `measure.waveform overlap --threshold V FILE`                      | time, Msi, Mso, Mpi, Mpo, Msa, Msb gates |

## 3. Figures

The figures and their definitions are given in the following table. Ports
and sources are 50 ohm.

| Figure                       | Definition                                                               | Unit |
|------------------------------|--------------------------------------------------------------------------|------|
| s21_hg_db, s21_lg_db         | \|S21\| at 2.14 GHz, linear in dB between grid points                    | dB   |
| s11_hg_max_db, s22_hg_max_db | Largest \|S11\|, \|S22\| on the grid from 2.11 to 2.17 GHz, edges included | dB   |
| k_hg_min, k_lg_min           | Least Rollett K on the grid from 0.1 to 10 GHz                           |      |
| k_hg_min_ghz, k_lg_min_ghz   | Frequency of that least K                                                | GHz  |
| mu_hg_min, mu_lg_min         | Least Edwards-Sinsky μ on the grid from 0.1 to 10 GHz                    |      |
| mu_hg_min_ghz, mu_lg_min_ghz | Frequency of that least μ                                                | GHz  |
| k_both_min, mu_both_min      | Least K and least μ from 0.1 to 10 GHz over every file given to --both   |      |
| k_both_min_ghz, mu_both_min_ghz | Frequency of each                                                     | GHz  |
| gain_step_db                 | s21_hg_db - s21_lg_db                                                    | dB   |
| mu_hg_min, mu_lg_min (ground) | Least μ over every step of the sweep that was read                     |      |
| mu_hg_min_vss_nh             | vss bond of the step with the least high-gain μ                          | nH   |
| failed_steps                 | Files of the sweep (step and mode) that are missing or unreadable        |      |
| steps_below_1, steps_below_1p02 | High-gain steps read whose least μ is below 1, below 1.02             |      |
| nf_max_db                    | Largest NF on the grid over the band (2.11 to 2.17 GHz by default)       | dB   |
| nf_2g14_db                   | NF at 2.14 GHz                                                           | dB   |
| hg_gain_db                   | Transducer gain at the tone, 20 log10(2 \|Vout\| / \|Vsrc\|)             | dB   |
| iip3_dbm                     | Worse of the two sides, Pin + (Pout,fund - Pout,IM3) / 2                 | dBm  |
| pin_dbm                      | Available power of one tone, mean of the two                             | dBm  |
| gain_db                      | Transducer gain of the two tones, mean                                   | dB   |
| im3_low_dbc, im3_high_dbc    | IM3 at 2 f1 - f2 against f1, and at 2 f2 - f1 against f2                 | dBc  |
| ic_quiet_ma, ic_tone_ma      | Magnitude of the mean of i(vcc) over each window                         | mA   |
| ic_shift_pct                 | 100 \|ic_tone - ic_quiet\| / ic_quiet                                    | %    |
| vce_peak_v                   | Largest v(coll) - v(emit) in the tone window                             | V    |
| ivcc_ma                      | Magnitude of the mean of i(vcc) over the window                          | mA   |
| iref_ma                      | Magnitude of the mean of i(iref), the bench's Iref source, over the window | mA |
| power_mw                     | vdd (ivcc + iref)                                                        | mW   |
| settle_us                    | Time from the start of the record until the current stays within the band (2 % by default) of its final value | µs |
| ic_final_ma                  | Magnitude of the mean current over the final window                      | mA   |
| both_on_ns                   | Time in which a gate of Msi or Mso and a gate of the Π are above the threshold at once | ns |
| loop_gain_db                 | Return ratio of Q2 at the lowest frequency                               | dB   |
| phase_margin_deg             | 180° plus the phase of the return ratio where it falls through 1, least over every such fall | ° |
| unity_mhz                    | Frequency of that fall                                                   | MHz  |

NF is 10 log10(1 + inoise^2 / (4 k T0 Rs)) with T0 = 290 K. The deck must
make its source resistor noiseless, because its noise is added here.

μ is (1 - |S11|^2) / (|S22 - conj(S11) Δ| + |S12 S21|), with Δ = S11 S22 - S12 S21.
scikit-rf gives K (Network.stability) but no μ.

## 4. Spectrum windows

The FFT window is the last W seconds of the record, with no taper. Every
tone must make a whole number of cycles in W, to within 1e-6 of a cycle,
so the bench sets W and the tone frequencies together (2.14 GHz in 100 ns,
2.135 and 2.145 GHz in 200 ns). The transient is resampled onto a uniform
grid by a cubic spline. The grid holds at least 2^14 points, doubled until
it gives 8 samples per period of the highest frequency of interest, and the
transient must hold as many points in W. An IM3 product must stand 30 dB
above the median of the output bins, or no IIP3 is given.

## 5. Supply current

ngspice gives the current of a voltage source as flowing from its positive
to its negative node through the source, so the sign of i(vcc) and i(iref)
depends on how the deck places the source. The magnitude of each mean is taken. Means
use the trapezoid rule on the simulator's own time points, with the window
edges interpolated, and every window must hold at least 3 time points.

## 6. Return ratio of the bias loop

The two files hold the voltages at node B and at Q2's base for a unit AC
current into node B (--node) and into Q2's base (--base). Their columns form
the two-node impedance matrix, whose inverse is the admittance matrix Y of
the two nodes with every other node eliminated. Only R2 and Q2 join the two
nodes, so Y(B, base) - Y(base, B) is Q2's transconductance g. With g removed,
the rest is the passive matrix Y0, and the return ratio is
T = g Z0(base, B), where Z0 is the inverse of Y0. T is positive at low
frequency for this negative-feedback loop.
