v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 -60 200 60 200 {}
L 4 -60 -200 -60 200 {}
L 4 60 -200 60 200 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=vdd dir=inout}
L 7 -80 -180 -60 -180 {}
T {vdd} -55 -186 0 0 0.15 0.15 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=vss dir=inout}
L 7 -80 -160 -60 -160 {}
T {vss} -55 -166 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=topp dir=inout}
L 7 60 -20 80 -20 {}
T {topp} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=topn dir=inout}
L 7 60 20 80 20 {}
T {topn} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=dp6 dir=in}
L 7 -80 -120 -60 -120 {}
T {dp6} -55 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=dp5 dir=in}
L 7 -80 -100 -60 -100 {}
T {dp5} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=dp4 dir=in}
L 7 -80 -80 -60 -80 {}
T {dp4} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=dp3 dir=in}
L 7 -80 -60 -60 -60 {}
T {dp3} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dp2 dir=in}
L 7 -80 -40 -60 -40 {}
T {dp2} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dp1 dir=in}
L 7 -80 -20 -60 -20 {}
T {dp1} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=dp0 dir=in}
L 7 -80 0 -60 0 {}
T {dp0} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=dn6 dir=in}
L 7 -80 20 -60 20 {}
T {dn6} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=dn5 dir=in}
L 7 -80 40 -60 40 {}
T {dn5} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dn4 dir=in}
L 7 -80 60 -60 60 {}
T {dn4} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=dn3 dir=in}
L 7 -80 80 -60 80 {}
T {dn3} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=dn2 dir=in}
L 7 -80 100 -60 100 {}
T {dn2} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=dn1 dir=in}
L 7 -80 120 -60 120 {}
T {dn1} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=dn0 dir=in}
L 7 -80 140 -60 140 {}
T {dn0} -55 134 0 0 0.15 0.15 {}
T {@symname} 0 -215 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
