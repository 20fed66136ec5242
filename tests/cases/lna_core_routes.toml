[rfin]
ohm = 1.000
tc1 = 0.00350

[lna_in]
ohm = 1.090
tc1 = 0.00350

[lb_in]
ohm = 0.450
tc1 = 0.00350

[base]
ohm = 0.380
tc1 = 0.00350

[base_q1]
ohm = 0.050
tc1 = 0.00350

[base_cbe]
ohm = 0.050
tc1 = 0.00350

[emit]
ohm = 1.500
tc1 = 0.00350

[emit_q1]
ohm = 0.050
tc1 = 0.00350

[emit_cbe]
ohm = 0.060
tc1 = 0.00350

[coll]
ohm = 1.200
tc1 = 0.00350

[coll_q1]
ohm = 0.050
tc1 = 0.00350

[coll_cout]
ohm = 3.000
tc1 = 0.00350

[lna_out]
ohm = 1.600
tc1 = 0.00350

[rfout]
ohm = 1.600
tc1 = 0.00350

[vss_return]
ohm = 3.000
tc1 = 0.00350
