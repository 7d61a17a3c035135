* The cells of bench sampler
* boost, extracted by Magic
.subckt boost vdd vss in out g
X0 g x vdd x sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 out g in vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 x in cap_nokit l=10u w=10u
Cw0 a_412_n96# in 3.1e-17
Cw1 g vss 2.2e-16
Cw2 g x 1.4e-16
Cw3 x vdd 8.8e-17
Rfloat0 a_412_n96# 0 1e15
.ends boost
