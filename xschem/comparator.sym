v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
L 7 -60 -40 -40 -40 {}
T {vdd} -35 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
L 7 -60 -20 -40 -20 {}
T {vss} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=in}
L 7 -60 0 -40 0 {}
T {inp} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
L 7 -60 20 -40 20 {}
T {inn} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=clk dir=in}
L 7 -60 40 -40 40 {}
T {clk} -35 34 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=outp dir=out}
L 7 40 -40 60 -40 {}
T {outp} 35 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=outn dir=out}
L 7 40 -20 60 -20 {}
T {outn} 35 -26 0 1 0.15 0.15 {}
T {@symname} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
