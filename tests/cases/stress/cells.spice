* cells of a stress test
.subckt boost vdd vss in out g
XM1 out g in vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 g x vdd x sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1 x in cap_cmim w=10u l=10u m=1
.ends
