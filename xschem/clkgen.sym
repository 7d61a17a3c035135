v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdd dir=inout}
L 7 -60 -30 -40 -30 {}
T {vdd} -35 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vss dir=inout}
L 7 -60 -10 -40 -10 {}
T {vss} -35 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=clk dir=in}
L 7 -60 10 -40 10 {}
T {clk} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=cmp_en dir=in}
L 7 -60 30 -40 30 {}
T {cmp_en} -35 24 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=clk_logic dir=out}
L 7 40 -30 60 -30 {}
T {clk_logic} 35 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=clk_cmp dir=out}
L 7 40 -10 60 -10 {}
T {clk_cmp} 35 -16 0 1 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
