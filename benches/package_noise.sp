LNA noise figure bench in the package
* ============================================================================
* package_noise.sp  High-gain noise figure of the packaged IP, 2.11 to 2.17 GHz
* ============================================================================
* As noise.sp, with the source and load on the board side of the bond
* wires, whose resistance is noisy. benches/package.sh sets lreturn as for
* package.sp.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc
.include package.inc

.param lreturn = 0
.param lvss    = 0.5n
.param lshared = 0

vs    src    0      dc 0 ac 1
rs    src    rfin   50 noisy=0
rl    rfout  0      50 noisy=0

xdut rfin rfout hg en iref vcc 0 lna_packaged lvss={lvss+lreturn} lshared={lshared}

.control
noise v(rfout) vs lin 61 2.11g 2.17g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc

.end
