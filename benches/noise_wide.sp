LNA noise figure bench, 1.5 to 3 GHz
* ============================================================================
* noise_wide.sp  High-gain noise figure for the typical curves
* ============================================================================
* The noise deck with a wider sweep, run from benches/curves.toml only. The
* source and load resistors are noiseless, as in noise.sp.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

vs    src    0      dc 0 ac 1
rs    src    rfin   50 noisy=0
rl    rfout  0      50 noisy=0

xdut rfin rfout hg en iref vcc 0 0 lna

.control
* 10 MHz grid holds 2.11, 2.14 and 2.17 GHz exactly
noise v(rfout) vs lin 151 1.5g 3g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc

.end
