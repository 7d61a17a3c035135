v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator} -400 -700 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=MCKP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -470 1 0 {name=l1 lab=clkb}
C {lab_pin.sym} -220 -500 0 1 {name=l2 lab=clk}
C {lab_pin.sym} -180 -530 3 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -500 0 0 {name=l4 lab=vdd}
T {clock inverter, 6u: turns the first stage's tail and the drain resets in about 40 ps at ss} -150 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=MCKN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -470 1 0 {name=l5 lab=vss}
C {lab_pin.sym} 480 -500 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 520 -530 3 0 {name=l7 lab=clkb}
C {lab_pin.sym} 520 -500 0 0 {name=l8 lab=vss}
T {clock inverter, 3u} 550 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MT l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 1 0 {name=l9 lab=tail}
C {lab_pin.sym} 1180 -500 0 1 {name=l10 lab=clkb}
C {lab_pin.sym} 1220 -530 3 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 -500 0 0 {name=l12 lab=vdd}
T {first-stage tail, 3u: limits the pair's current, which keeps its overdrive low at 0.21 vdd} 1250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=MIP0 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -470 1 0 {name=l13 lab=drainp}
C {lab_pin.sym} 1880 -500 0 1 {name=l14 lab=inp}
C {lab_pin.sym} 1920 -530 3 0 {name=l15 lab=tail}
C {lab_pin.sym} 1920 -500 0 0 {name=l16 lab=vdd}
T {input pair, 8 separate 6u x 0.5u devices a side: area for Pelgrom and noise, and each instance draws its own length and width error} 1950 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=MIP1 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -470 1 0 {name=l17 lab=drainp}
C {lab_pin.sym} 2580 -500 0 1 {name=l18 lab=inp}
C {lab_pin.sym} 2620 -530 3 0 {name=l19 lab=tail}
C {lab_pin.sym} 2620 -500 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MIP2 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -470 1 0 {name=l21 lab=drainp}
C {lab_pin.sym} 3280 -500 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 3320 -530 3 0 {name=l23 lab=tail}
C {lab_pin.sym} 3320 -500 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MIP3 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -220 1 0 {name=l25 lab=drainp}
C {lab_pin.sym} -220 -250 0 1 {name=l26 lab=inp}
C {lab_pin.sym} -180 -280 3 0 {name=l27 lab=tail}
C {lab_pin.sym} -180 -250 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MIP4 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -220 1 0 {name=l29 lab=drainp}
C {lab_pin.sym} 480 -250 0 1 {name=l30 lab=inp}
C {lab_pin.sym} 520 -280 3 0 {name=l31 lab=tail}
C {lab_pin.sym} 520 -250 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MIP5 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -220 1 0 {name=l33 lab=drainp}
C {lab_pin.sym} 1180 -250 0 1 {name=l34 lab=inp}
C {lab_pin.sym} 1220 -280 3 0 {name=l35 lab=tail}
C {lab_pin.sym} 1220 -250 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -250 0 0 {name=MIP6 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -220 1 0 {name=l37 lab=drainp}
C {lab_pin.sym} 1880 -250 0 1 {name=l38 lab=inp}
C {lab_pin.sym} 1920 -280 3 0 {name=l39 lab=tail}
C {lab_pin.sym} 1920 -250 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=MIP7 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -220 1 0 {name=l41 lab=drainp}
C {lab_pin.sym} 2580 -250 0 1 {name=l42 lab=inp}
C {lab_pin.sym} 2620 -280 3 0 {name=l43 lab=tail}
C {lab_pin.sym} 2620 -250 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -250 0 0 {name=MIN0 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -220 1 0 {name=l45 lab=drainn}
C {lab_pin.sym} 3280 -250 0 1 {name=l46 lab=inn}
C {lab_pin.sym} 3320 -280 3 0 {name=l47 lab=tail}
C {lab_pin.sym} 3320 -250 0 0 {name=l48 lab=vdd}
T {matches MIP} 3350 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MIN1 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 1 0 {name=l49 lab=drainn}
C {lab_pin.sym} -220 0 0 1 {name=l50 lab=inn}
C {lab_pin.sym} -180 -30 3 0 {name=l51 lab=tail}
C {lab_pin.sym} -180 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MIN2 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 1 0 {name=l53 lab=drainn}
C {lab_pin.sym} 480 0 0 1 {name=l54 lab=inn}
C {lab_pin.sym} 520 -30 3 0 {name=l55 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIN3 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 1 0 {name=l57 lab=drainn}
C {lab_pin.sym} 1180 0 0 1 {name=l58 lab=inn}
C {lab_pin.sym} 1220 -30 3 0 {name=l59 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MIN4 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 1 0 {name=l61 lab=drainn}
C {lab_pin.sym} 1880 0 0 1 {name=l62 lab=inn}
C {lab_pin.sym} 1920 -30 3 0 {name=l63 lab=tail}
C {lab_pin.sym} 1920 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MIN5 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 1 0 {name=l65 lab=drainn}
C {lab_pin.sym} 2580 0 0 1 {name=l66 lab=inn}
C {lab_pin.sym} 2620 -30 3 0 {name=l67 lab=tail}
C {lab_pin.sym} 2620 0 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MIN6 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 1 0 {name=l69 lab=drainn}
C {lab_pin.sym} 3280 0 0 1 {name=l70 lab=inn}
C {lab_pin.sym} 3320 -30 3 0 {name=l71 lab=tail}
C {lab_pin.sym} 3320 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 250 0 0 {name=MIN7 l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 280 1 0 {name=l73 lab=drainn}
C {lab_pin.sym} -220 250 0 1 {name=l74 lab=inn}
C {lab_pin.sym} -180 220 3 0 {name=l75 lab=tail}
C {lab_pin.sym} -180 250 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 280 1 0 {name=l77 lab=vss}
C {lab_pin.sym} 480 250 0 1 {name=l78 lab=clkb}
C {lab_pin.sym} 520 220 3 0 {name=l79 lab=drainp}
C {lab_pin.sym} 520 250 0 0 {name=l80 lab=vss}
T {drain reset, 0.5u: clears in well under the 2 ns reset phase} 550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 280 1 0 {name=l81 lab=vss}
C {lab_pin.sym} 1180 250 0 1 {name=l82 lab=clkb}
C {lab_pin.sym} 1220 220 3 0 {name=l83 lab=drainn}
C {lab_pin.sym} 1220 250 0 0 {name=l84 lab=vss}
T {drain reset, matches MRDP} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 280 1 0 {name=l85 lab=vss}
C {lab_pin.sym} 1880 250 0 1 {name=l86 lab=clk}
C {lab_pin.sym} 1920 220 3 0 {name=l87 lab=ltail}
C {lab_pin.sym} 1920 250 0 0 {name=l88 lab=vss}
T {latch tail, 2u on clk: weaker than the pull-ups while the drains are low} 1950 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 250 0 0 {name=MUP0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 280 1 0 {name=l89 lab=latchp}
C {lab_pin.sym} 2580 250 0 1 {name=l90 lab=drainn}
C {lab_pin.sym} 2620 220 3 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2620 250 0 0 {name=l92 lab=vdd}
T {latch pull-up, 4 separate 3u devices a side: holds latchp near vdd until drainn nears vdd - |Vtp|, so the latch waits for the first stage} 2650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 250 0 0 {name=MUP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 280 1 0 {name=l93 lab=latchp}
C {lab_pin.sym} 3280 250 0 1 {name=l94 lab=drainn}
C {lab_pin.sym} 3320 220 3 0 {name=l95 lab=vdd}
C {lab_pin.sym} 3320 250 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MUP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 530 1 0 {name=l97 lab=latchp}
C {lab_pin.sym} -220 500 0 1 {name=l98 lab=drainn}
C {lab_pin.sym} -180 470 3 0 {name=l99 lab=vdd}
C {lab_pin.sym} -180 500 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MUP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 530 1 0 {name=l101 lab=latchp}
C {lab_pin.sym} 480 500 0 1 {name=l102 lab=drainn}
C {lab_pin.sym} 520 470 3 0 {name=l103 lab=vdd}
C {lab_pin.sym} 520 500 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MUN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 1 0 {name=l105 lab=latchn}
C {lab_pin.sym} 1180 500 0 1 {name=l106 lab=drainp}
C {lab_pin.sym} 1220 470 3 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l108 lab=vdd}
T {matches MUP} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MUN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 530 1 0 {name=l109 lab=latchn}
C {lab_pin.sym} 1880 500 0 1 {name=l110 lab=drainp}
C {lab_pin.sym} 1920 470 3 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1920 500 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 500 0 0 {name=MUN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 530 1 0 {name=l113 lab=latchn}
C {lab_pin.sym} 2580 500 0 1 {name=l114 lab=drainp}
C {lab_pin.sym} 2620 470 3 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2620 500 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 500 0 0 {name=MUN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 530 1 0 {name=l117 lab=latchn}
C {lab_pin.sym} 3280 500 0 1 {name=l118 lab=drainp}
C {lab_pin.sym} 3320 470 3 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3320 500 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 750 0 0 {name=MXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 780 1 0 {name=l121 lab=latchp}
C {lab_pin.sym} -220 750 0 1 {name=l122 lab=latchn}
C {lab_pin.sym} -180 720 3 0 {name=l123 lab=vdd}
C {lab_pin.sym} -180 750 0 0 {name=l124 lab=vdd}
T {latch PMOS, 2u: off until the latch has decided, so no offset term} -150 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=MXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 780 1 0 {name=l125 lab=latchn}
C {lab_pin.sym} 480 750 0 1 {name=l126 lab=latchp}
C {lab_pin.sym} 520 720 3 0 {name=l127 lab=vdd}
C {lab_pin.sym} 520 750 0 0 {name=l128 lab=vdd}
T {matches MXP} 550 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MLP0 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 780 1 0 {name=l129 lab=ltail}
C {lab_pin.sym} 1180 750 0 1 {name=l130 lab=latchn}
C {lab_pin.sym} 1220 720 3 0 {name=l131 lab=latchp}
C {lab_pin.sym} 1220 750 0 0 {name=l132 lab=vss}
T {latch NMOS, 2 separate 1u x 0.2u devices a side: the largest offset term, so longer than minimum and split} 1250 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 750 0 0 {name=MLP1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 780 1 0 {name=l133 lab=ltail}
C {lab_pin.sym} 1880 750 0 1 {name=l134 lab=latchn}
C {lab_pin.sym} 1920 720 3 0 {name=l135 lab=latchp}
C {lab_pin.sym} 1920 750 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 750 0 0 {name=MLN0 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 780 1 0 {name=l137 lab=ltail}
C {lab_pin.sym} 2580 750 0 1 {name=l138 lab=latchp}
C {lab_pin.sym} 2620 720 3 0 {name=l139 lab=latchn}
C {lab_pin.sym} 2620 750 0 0 {name=l140 lab=vss}
T {matches MLP} 2650 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 750 0 0 {name=MLN1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 780 1 0 {name=l141 lab=ltail}
C {lab_pin.sym} 3280 750 0 1 {name=l142 lab=latchp}
C {lab_pin.sym} 3320 720 3 0 {name=l143 lab=latchn}
C {lab_pin.sym} 3320 750 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1000 0 0 {name=MOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1030 1 0 {name=l145 lab=outp}
C {lab_pin.sym} -220 1000 0 1 {name=l146 lab=latchp}
C {lab_pin.sym} -180 970 3 0 {name=l147 lab=vdd}
C {lab_pin.sym} -180 1000 0 0 {name=l148 lab=vdd}
T {output inverter, 2u: returns to zero with the latch, drives the bridge and its wire} -150 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1030 1 0 {name=l149 lab=vss}
C {lab_pin.sym} 480 1000 0 1 {name=l150 lab=latchp}
C {lab_pin.sym} 520 970 3 0 {name=l151 lab=outp}
C {lab_pin.sym} 520 1000 0 0 {name=l152 lab=vss}
T {output inverter, 1u} 550 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 1 0 {name=l153 lab=outn}
C {lab_pin.sym} 1180 1000 0 1 {name=l154 lab=latchn}
C {lab_pin.sym} 1220 970 3 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l156 lab=vdd}
T {matches MOPP} 1250 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=MONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1030 1 0 {name=l157 lab=vss}
C {lab_pin.sym} 1880 1000 0 1 {name=l158 lab=latchn}
C {lab_pin.sym} 1920 970 3 0 {name=l159 lab=outn}
C {lab_pin.sym} 1920 1000 0 0 {name=l160 lab=vss}
T {matches MOPN} 1950 980 0 0 0.2 0.2 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -340 0 0 {name=p5 lab=clk}
C {opin.sym} -600 -300 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -260 0 0 {name=p7 lab=outn}
