* ============================================================================
* gain_stage.sp  Common-emitter npn13G2 gain transistor Q1
* ============================================================================

.subckt gain_stage base emit coll vss

* Q1, N1 = 32 emitters as four Nx = 8 devices
* 0.2 mA an emitter at 6.4 mA keeps rb low for noise without raising
* Cμ and the Miller load too far (N1 of 24 to 48 swept at slow_hot)
xq1a coll base emit vss npn13G2 Nx=8
xq1b coll base emit vss npn13G2 Nx=8
xq1c coll base emit vss npn13G2 Nx=8
xq1d coll base emit vss npn13G2 Nx=8

* Cbe sets the effective fT for a 50 Ω input with a 0.6 nH Le and shrinks
* the junction swing under the TX tone; 2 pF is the noise limit at slow_hot
xcbe base emit cap_cmim w=36u l=36u

.ends gain_stage
