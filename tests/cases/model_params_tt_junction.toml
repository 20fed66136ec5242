[corner]
temp_c = 27.0

[q1]
gm        = 0.23878800451788496
r_pi      = 3407.5741077653515
c_pi      = 1.6949770975519014e-13
c_mu      = 6.012803831200777e-14
r_b       = 2.5512785729178336
r_b_noise = 4.354363110672079
r_e       = 1.2371544020611387
r_o       = 53809.77108248277
c_cs      = 9.418002640769142e-15
r_sub     = 2144.48244688233
tau_f     = 3.423496429590083e-13
ic        = 0.0062874062278
ib        = 7.9747310521e-06

[operating]
vbe = 0.81071758037
vce = 0.77784728165
ie  = 0.0062953797676

[bias]
r_source        = 8236.324815268532
r_series        = 8008.174556506351
c_series        = 7.75021952882711e-16
r_node          = 213.2367825554736
c_node          = 1.697937238134785e-11
ic_per_injected = 486.7638851199996

[coils]
lb     = 2.999999999983886e-09
r_lb   = 4.033804962586025
le     = 6.000000000212221e-10
r_le   = 0.8067609925500735
lc     = 5.499999999930894e-09
r_lc   = 7.395309098171827
lchk   = 1.499999999991943e-08
r_lchk = 20.16902481293012

[capacitors]
cin    = 5.003167000019825e-12
r_cin  = 0.05499999999912841
cout   = 1.205863000033413e-12
r_cout = 0.054999999994063714
cbe    = 1.949759999976609e-12
r_cbe  = 0.055000000003042615

[feed]
r_feed   = 58.93767379659124
c_bypass = 1.987362080461253e-11
r_bypass = 0.018330712597104813
r_dc     = 66.33544

[switches]
r_si      = 1.5537374316647516
l_si      = -2.5733214900412816e-13
g_rfin    = 0.0002016621927665163
c_rfin    = 1.6412264837263786e-13
g_lna_in  = 5.043276046667877e-05
c_lna_in  = 1.0635364412375759e-13
r_so      = 1.5537374245960696
l_so      = -2.573321468914364e-13
g_rfout   = 0.0005969957914293555
c_rfout   = 1.6374806713227497e-13
g_lna_out = 5.043273937566095e-05
c_lna_out = 1.0635364434011228e-13

[avalanche]
avc1 = 2.4
avc2 = 10.81
pc   = 0.558
mc   = 0.12
tavc = -0.00188
tnom = 27.0
eaic = 1.12

[junction]
nf   = 1.018
nei  = 1.066
ikf  = 0.072
rth  = 436.74768598353944
xis  = 2.3
xii  = 3.3
ea   = 1.056
eaie = 1.056

[card]
nr    = 1.01
ikr   = 0.08
iben  = 3.2e-15
nen   = 2.0
ibci  = 1.2e-19
nci   = 1.103
ibcn  = 8e-15
ncn   = 1.96
ibeip = 3.2e-18
ibenp = 1.6e-13
isp   = 3.2e-19
nfp   = 1.04
rci   = 1.6125
vo    = 0.8
gamm  = 2.25e-14
hrcf  = 1000.0
tr    = 3.5e-13
pe    = 0.92
me    = 0.12
fc    = 0.8
ver   = 5.3
eane  = 1.12
eanc  = 1.12
eap   = 1.12
tnf   = 0.00015
xin   = 3.3
xvo   = 1.5

[intrinsic]
vbei   = 0.80509718324
vbci   = 0.053207684195
vrci   = 0.010138854928212341
rise_k = 2.1387618143
r_cx   = 1.6278292962971679

[routes]
rfin       = { ohm = 1.0, tc1 = 0.0035 }
lna_in     = { ohm = 1.09, tc1 = 0.0035 }
lb_in      = { ohm = 0.45, tc1 = 0.0035 }
base       = { ohm = 0.38, tc1 = 0.0035 }
base_q1    = { ohm = 0.05, tc1 = 0.0035 }
base_cbe   = { ohm = 0.05, tc1 = 0.0035 }
emit       = { ohm = 1.5, tc1 = 0.0035 }
emit_q1    = { ohm = 0.05, tc1 = 0.0035 }
emit_cbe   = { ohm = 0.06, tc1 = 0.0035 }
coll       = { ohm = 1.2, tc1 = 0.0035 }
coll_q1    = { ohm = 0.05, tc1 = 0.0035 }
coll_cout  = { ohm = 3.0, tc1 = 0.0035 }
lna_out    = { ohm = 1.6, tc1 = 0.0035 }
rfout      = { ohm = 1.6, tc1 = 0.0035 }
vss_return = { ohm = 3.0, tc1 = 0.0035 }
