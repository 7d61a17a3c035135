v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vdd dir=inout}
L 7 -80 -70 -60 -70 {}
T {vdd} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vss dir=inout}
L 7 -80 -50 -60 -50 {}
T {vss} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inp dir=in}
L 7 -80 -10 -60 -10 {}
T {inp} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inn dir=in}
L 7 -80 10 -60 10 {}
T {inn} -55 4 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=topp dir=inout}
L 7 60 -10 80 -10 {}
T {topp} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=topn dir=inout}
L 7 60 10 80 10 {}
T {topn} 55 4 0 1 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=hold dir=in}
L 7 -80 70 -60 70 {}
T {hold} -55 64 0 0 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
