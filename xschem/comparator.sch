v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -400 -600 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MCKP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 1 0 {name=l1 lab=clkb}
C {lab_pin.sym} -220 -300 0 1 {name=l2 lab=clk}
C {lab_pin.sym} -180 -330 3 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=vdd}
T {clock inverter, 6u: turns the tail and four reset gates in about 40 ps at ss} -150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MCKN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 3 0 {name=l5 lab=clkb}
C {lab_pin.sym} -220 -200 0 1 {name=l6 lab=clk}
C {lab_pin.sym} -180 -170 1 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 -200 0 0 {name=l8 lab=vss}
T {clock inverter, 3u} -150 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 1 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 -400 0 1 {name=l10 lab=clkb}
C {lab_pin.sym} 220 -430 3 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=vdd}
T {tail switch, 4u: drops part of vdd, so the pair stays at low overdrive at the bottom of the input range} 250 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MIP l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 1 0 {name=l13 lab=drainp}
C {lab_pin.sym} 80 -300 0 1 {name=l14 lab=inp}
C {lab_pin.sym} 120 -330 3 0 {name=l15 lab=tail}
C {lab_pin.sym} 120 -300 0 0 {name=l16 lab=vdd}
T {input pair, 24u x 0.5u: 12 um2 for Pelgrom, L well above minimum against the 2 nm length mismatch} 150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MIN l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 1 0 {name=l17 lab=drainn}
C {lab_pin.sym} 280 -300 0 1 {name=l18 lab=inn}
C {lab_pin.sym} 320 -330 3 0 {name=l19 lab=tail}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
T {matches MIP} 350 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MXP l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 1 0 {name=l21 lab=setn}
C {lab_pin.sym} 80 -200 0 1 {name=l22 lab=setp}
C {lab_pin.sym} 120 -230 3 0 {name=l23 lab=drainp}
C {lab_pin.sym} 120 -200 0 0 {name=l24 lab=vdd}
T {cross PMOS, 4u x 0.2u: largest offset term after the pair, L above minimum} 150 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MXN l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 1 0 {name=l25 lab=setp}
C {lab_pin.sym} 280 -200 0 1 {name=l26 lab=setn}
C {lab_pin.sym} 320 -230 3 0 {name=l27 lab=drainn}
C {lab_pin.sym} 320 -200 0 0 {name=l28 lab=vdd}
T {matches MXP} 350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 3 0 {name=l29 lab=setn}
C {lab_pin.sym} 80 -100 0 1 {name=l30 lab=setp}
C {lab_pin.sym} 120 -70 1 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 -100 0 0 {name=l32 lab=vss}
T {latch NMOS, 3u: minimum L for regeneration at ss} 150 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MLN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 3 0 {name=l33 lab=setp}
C {lab_pin.sym} 280 -100 0 1 {name=l34 lab=setn}
C {lab_pin.sym} 320 -70 1 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l36 lab=vss}
T {matches MLP} 350 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 3 0 {name=l37 lab=drainp}
C {lab_pin.sym} 480 -300 0 1 {name=l38 lab=clkb}
C {lab_pin.sym} 520 -270 1 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 -300 0 0 {name=l40 lab=vss}
T {drain reset, 0.5u: clears in well under the 2 ns reset phase, small load} 550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 3 0 {name=l41 lab=drainn}
C {lab_pin.sym} 580 -300 0 1 {name=l42 lab=clkb}
C {lab_pin.sym} 620 -270 1 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l44 lab=vss}
T {drain reset, matches MRDP} 650 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MRSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 3 0 {name=l45 lab=setn}
C {lab_pin.sym} 480 -200 0 1 {name=l46 lab=clkb}
C {lab_pin.sym} 520 -170 1 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l48 lab=vss}
T {set-node reset, 0.5u: small load on the regenerating nodes} 550 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MRSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 3 0 {name=l49 lab=setp}
C {lab_pin.sym} 580 -200 0 1 {name=l50 lab=clkb}
C {lab_pin.sym} 620 -170 1 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l52 lab=vss}
T {set-node reset, matches MRSP} 650 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MSPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 1 0 {name=l53 lab=pullp}
C {lab_pin.sym} 780 -300 0 1 {name=l54 lab=setp}
C {lab_pin.sym} 820 -330 3 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l56 lab=vdd}
T {set inverter, 0.6u} 850 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MSPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 3 0 {name=l57 lab=pullp}
C {lab_pin.sym} 780 -200 0 1 {name=l58 lab=setp}
C {lab_pin.sym} 820 -170 1 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l60 lab=vss}
T {0.6u, threshold below vdd/2 for an early set} 850 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MSNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 1 0 {name=l61 lab=pulln}
C {lab_pin.sym} 880 -300 0 1 {name=l62 lab=setn}
C {lab_pin.sym} 920 -330 3 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l64 lab=vdd}
T {set inverter, matches MSPP} 950 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MSNN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 3 0 {name=l65 lab=pulln}
C {lab_pin.sym} 880 -200 0 1 {name=l66 lab=setn}
C {lab_pin.sym} 920 -170 1 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l68 lab=vss}
T {matches MSPN} 950 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -270 1 0 {name=l117 lab=outp}
C {lab_pin.sym} 1680 -300 0 1 {name=l118 lab=pullp}
C {lab_pin.sym} 1720 -330 3 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1720 -300 0 0 {name=l120 lab=vdd}
T {output inverter, 2u: returns to zero with the set node, drives the bridge and its wire} 1750 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 3 0 {name=l121 lab=outp}
C {lab_pin.sym} 1680 -200 0 1 {name=l122 lab=pullp}
C {lab_pin.sym} 1720 -170 1 0 {name=l123 lab=vss}
C {lab_pin.sym} 1720 -200 0 0 {name=l124 lab=vss}
T {output buffer, 1u} 1750 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 1 0 {name=l125 lab=outn}
C {lab_pin.sym} 1780 -300 0 1 {name=l126 lab=pulln}
C {lab_pin.sym} 1820 -330 3 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1820 -300 0 0 {name=l128 lab=vdd}
T {output buffer, 2u} 1850 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 3 0 {name=l129 lab=outn}
C {lab_pin.sym} 1780 -200 0 1 {name=l130 lab=pulln}
C {lab_pin.sym} 1820 -170 1 0 {name=l131 lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l132 lab=vss}
T {output buffer, 1u} 1850 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=outn}
