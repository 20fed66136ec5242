LNA ground sweep in the package
* ============================================================================
* ground_sweep.sp  Least K and mu against the vss bond, one shared inductance
* ============================================================================
* The package of package.sp with the vss bond stepped from 0 to 1.5 nH in
* 0.05 nH steps, both modes at each step, 0.1 to 10 GHz. benches/package.sh
* sets lreturn (the drawn vss return, added to every step) and lshared
* (from --at lshared=NH). A step whose analysis fails leaves no file, and
* the table records it as failed.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc
.include package.inc

.param lreturn = 0
.param lvss    = 0.5n
.param lshared = 0

v1    rfin   0   dc 0 ac 1 portnum 1 z0 50
v2    rfout  0   dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout hg en iref vcc 0 lna_packaged lvss={lvss+lreturn} lshared={lshared}

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let bond = $step * 0.05e-9
  alterparam lvss = $&bond
  reset
  sp lin 991 0.1g 10g
  wrdata hg_{$step}.txt s_1_1 s_2_1 s_1_2 s_2_2
  alter vhg dc=0
  sp lin 991 0.1g 10g
  wrdata lg_{$step}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
.endc

.end
