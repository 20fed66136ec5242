* =============================================================================
* attenuator.sp  Path switches and switched pi attenuator
* =============================================================================

.subckt attenuator rfin rfout lna_in lna_out hg_on lg_on vss

* -----------------------------------------------------------------------------
* Control entry
* -----------------------------------------------------------------------------
xcbh   hg_on    vss       cap_cmim  w=36u  l=36u                               ; 2 pF, RF ground where the gate resistors meet
xcbl   lg_on    vss       cap_cmim  w=36u  l=36u                               ; 2 pF, RF ground where the gate resistors meet

* -----------------------------------------------------------------------------
* Amplifier path switches, on in high gain
* -----------------------------------------------------------------------------
* The drain, with the fewer diffusions, faces the pin to keep the pin
* capacitance down. Every gate has its own 10 kOhm resistor so that no two
* switches share a gate node at RF.
xmsi   rfin     gate_si   lna_in   vss  sg13_lv_nmos  w=400u l=0.13u ng=80     ; 2.0 Ohm at slow_hot, F-1 of 0.05
+      ad=76p   as=77.5p  pd=430.4u  ps=441u
xrgsi  hg_on    gate_si   vss      rppd  w=0.5u  l=19u                         ; 10 kOhm, 6 ns with 0.64 pF gate
xmso   rfout    gate_so   lna_out  vss  sg13_lv_nmos  w=400u l=0.13u ng=80     ; same as Msi, isolates Cout and Lc in low gain
+      ad=76p   as=77.5p  pd=430.4u  ps=441u
xrgso  hg_on    gate_so   vss      rppd  w=0.5u  l=19u                         ; 10 kOhm, as for Msi

* -----------------------------------------------------------------------------
* Pi shunt arms, on in low gain
* -----------------------------------------------------------------------------
* Every pi resistor is the same unit (8 um by 0.86 um, 37 Ohm typical) so
* the arms track. An arm is two units and a 10 Ohm switch, 83 Ohm in all.
xrpi1  rfin     tap_in    vss      rppd  w=8u    l=0.86u                       ; unit
xrpi2  tap_in   shunt_in  vss      rppd  w=8u    l=0.86u                       ; unit
xmpi   shunt_in gate_pi   vss      vss  sg13_lv_nmos  w=60u  l=0.13u ng=12     ; 10 Ohm at tt, 13 Ohm at slow_hot
+      ad=11.4p as=12.9p  pd=64.56u  ps=75.16u
xrgpi  lg_on    gate_pi   vss      rppd  w=0.5u  l=19u                         ; 10 kOhm, 1 ns with 0.1 pF gate

xrpo1  rfout    tap_out   vss      rppd  w=8u    l=0.86u                       ; unit
xrpo2  tap_out  shunt_out vss      rppd  w=8u    l=0.86u                       ; unit
xmpo   shunt_out gate_po  vss      vss  sg13_lv_nmos  w=60u  l=0.13u ng=12     ; as Mpi
+      ad=11.4p as=12.9p  pd=64.56u  ps=75.16u
xrgpo  lg_on    gate_po   vss      rppd  w=0.5u  l=19u                         ; 10 kOhm, as for Mpi

* -----------------------------------------------------------------------------
* Pi series arm with T isolation
* -----------------------------------------------------------------------------
* Two units between two 10 Ohm switches make the 93 Ohm series arm. Mt
* grounds the middle of the arm in high gain. In power-down Mt is open too,
* and the off series switches alone isolate the pins (about -54 dB).
xmsa   rfin     gate_sa   arm_in   vss  sg13_lv_nmos  w=60u  l=0.13u ng=12     ; 10 Ohm at tt, part of the series arm
+      ad=11.4p as=12.9p  pd=64.56u  ps=75.16u
xrgsa  lg_on    gate_sa   vss      rppd  w=0.5u  l=19u                         ; 10 kOhm, as for Mpi
xrsa   arm_in   mid       vss      rppd  w=8u    l=0.86u                       ; unit
xrsb   mid      arm_out   vss      rppd  w=8u    l=0.86u                       ; unit
xmsb   rfout    gate_sb   arm_out  vss  sg13_lv_nmos  w=60u  l=0.13u ng=12     ; as Msa
+      ad=11.4p as=12.9p  pd=64.56u  ps=75.16u
xrgsb  lg_on    gate_sb   vss      rppd  w=0.5u  l=19u                         ; 10 kOhm, as for Mpi

xmt    mid      gate_t    vss      vss  sg13_lv_nmos  w=40u  l=0.13u ng=8      ; 16 Ohm against 37 Ohm units, -95 dB leakage
+      ad=7.6p  as=9.1p   pd=43.04u  ps=53.64u
xrgt   hg_on    gate_t    vss      rppd  w=0.5u  l=19u                         ; 10 kOhm, 1 ns with 0.07 pF gate

.ends attenuator
