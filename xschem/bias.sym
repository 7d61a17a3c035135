v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 7 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 7 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=inout}
L 7 -80 40 -60 40 {}
T {ibias} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sink_core dir=out}
L 7 -80 60 -60 60 {}
T {sink_core} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=sink_out dir=out}
L 7 -80 80 -60 80 {}
T {sink_out} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=gate_m1 dir=out}
L 7 -80 100 -60 100 {}
T {gate_m1} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tia_n dir=out}
L 7 -80 120 -60 120 {}
T {tia_n} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=tia_p dir=out}
L 7 -80 140 -60 140 {}
T {tia_p} -55 134 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 165 0 0 0.2 0.2 {hcenter=true}
