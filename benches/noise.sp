LNA noise figure bench
* ============================================================================
* noise.sp  High-gain noise figure over 2.11 to 2.17 GHz
* ============================================================================
* The source and load resistors are noiseless, so the input-referred noise
* is the amplifier's own and the post step refers it to a 290 K source.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

vs    src    0      dc 0 ac 1
rs    src    rfin   50 noisy=0
rl    rfout  0      50 noisy=0

xdut rfin rfout hg en iref vcc 0 0 lna

.control
noise v(rfout) vs lin 61 2.11g 2.17g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc

.end
