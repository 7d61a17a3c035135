v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator clock generator} -400 -400 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 1 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 20 -130 3 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {pad input, 3u: fast edge into the NAND and the clk_logic driver} 50 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 3 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 20 30 1 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {pad input, 1.5u} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 1 0 {name=l9 lab=clk_logic}
C {lab_pin.sym} 180 -100 0 1 {name=l10 lab=clkb}
C {lab_pin.sym} 220 -130 3 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
T {clk_logic driver, 1u: bridge input and wire} 250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 3 0 {name=l13 lab=clk_logic}
C {lab_pin.sym} 180 0 0 1 {name=l14 lab=clkb}
C {lab_pin.sym} 220 30 1 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
T {clk_logic driver, 0.5u} 250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MGA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 1 0 {name=l17 lab=gated}
C {lab_pin.sym} 580 -100 0 1 {name=l18 lab=clkb}
C {lab_pin.sym} 620 -130 3 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
T {NAND pull-up, 3u} 650 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MGB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 1 0 {name=l21 lab=gated}
C {lab_pin.sym} 680 -100 0 1 {name=l22 lab=cmp_en}
C {lab_pin.sym} 720 -130 3 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -100 0 0 {name=l24 lab=vdd}
T {NAND pull-up, 3u} 750 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MGC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 3 0 {name=l25 lab=gated}
C {lab_pin.sym} 580 0 0 1 {name=l26 lab=clkb}
C {lab_pin.sym} 620 30 1 0 {name=l27 lab=stack}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
T {clock at the top of the stack, 3u for equal edges with two in series} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MGD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 3 0 {name=l29 lab=stack}
C {lab_pin.sym} 580 100 0 1 {name=l30 lab=cmp_en}
C {lab_pin.sym} 620 130 1 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {cmp_en at the bottom, it settles half a period early} 650 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MIOP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 1 0 {name=l33 lab=clk_cmp}
C {lab_pin.sym} 880 -100 0 1 {name=l34 lab=gated}
C {lab_pin.sym} 920 -130 3 0 {name=l35 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l36 lab=vdd}
T {clk_cmp driver, 8u: comparator clock inverter (9 um of gate) and 6 fF of wire} 950 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MION l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 3 0 {name=l37 lab=clk_cmp}
C {lab_pin.sym} 880 0 0 1 {name=l38 lab=gated}
C {lab_pin.sym} 920 30 1 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
T {clk_cmp driver, 4u} 950 -20 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=cmp_en}
C {opin.sym} -400 -240 0 0 {name=p5 lab=clk_logic}
C {opin.sym} -400 -200 0 0 {name=p6 lab=clk_cmp}
