* ============================================================================
* bias.sp  Resistor-and-inductor predistortion bias for Q1
* ============================================================================
* N1 = 32, N2 = 2, R1 = 8.0 kΩ, R2 = 101 kΩ, so R1·N1 = α·R2·N2 with α = 1.27.
* R1's drop under the rectified base current holds Q1's operating point.

.subckt bias iref chk bias_off vss vss_rf

* Q2, diode connected through R2; node B is iref
xq2a iref nb2 vss vss npn13G2 Nx=1
xq2b iref nb2 vss vss npn13G2 Nx=1

* R2, R1 in one material and width to track. R2 is four straight segments
* drawn beside R1 in its orientation, so that the two match and LVS compares
* plain segments; 4 x 49.34 um gives the resistance of a bent l=49u b=3
* rppd within 0.1 % at every res corner from -20 to 85 C.
xr2a iref r2ab vss rppd w=0.5u l=49.34u
xr2b r2ab r2bc vss rppd w=0.5u l=49.34u
xr2c r2bc r2cd vss rppd w=0.5u l=49.34u
xr2d r2cd nb2 vss rppd w=0.5u l=49.34u
xr1 iref chk vss rppd w=0.5u l=15.5u

* R1's bypass, 6.8 pF. Above a few MHz the base sees node B through it, so
* the 10 MHz beat of two in-band tones no longer swings Vbe across R1 (IIP3
* at tt +0.4 to +1.1 dBm); the hold below a megahertz is still R1's. At RF
* it grounds Lchk's cold end, whose shunt at the base improves S11 by about
* 5 dB and NF by 0.2 dB at slow_hot. 100 by 45 um fits beside the channel.
xcx iref chk cap_cmim w=100u l=45u

* node B decoupling, 20 pF keeps the Q2 and R2 loop above 60 degrees;
* three units because one MIM may not exceed 5625 um2 (MIM.g). It returns
* to vss_rf, Le's ground, because through vss's bond the collector's
* bypass current reached Q1's base through Lchk (K 0.91 near 4 GHz in the
* package at fast_cold).
xcba iref vss_rf cap_cmim w=66.4u l=66.4u
xcbb iref vss_rf cap_cmim w=66.4u l=66.4u
xcbc iref vss_rf cap_cmim w=66.4u l=66.4u

* clamp for low gain and power-down; Iref then sinks here at about 30 mV
xmclamp iref bias_off vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=14.7u pd=10.4u

.ends bias
