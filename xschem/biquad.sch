v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=in}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=mode}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=sink_core}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=sink_out}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=gate_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=2u w=17.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=y}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vdd}
T {M2: 2 um long against flicker noise, gm/I near 7 at I_B (gm2 about 180 uS)} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=47u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=in}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=gate_m1}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=yd}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=in}
T {M1: own n-well, bulk on X; wide for gm/I near 17 and low vdsat at ff 85 C} 40 -150 0 0 0.2 0.2 {}
C {vsource.sym} 0 100 0 0 {name=Vloop value=0 savecurrent=false}
C {lab_pin.sym} 0 70 0 0 {name=l17 lab=yd}
C {lab_pin.sym} 0 130 0 0 {name=l18 lab=y}
T {Vloop: 0 V break at Y for the loop-gain probe} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB l=4u w=6.6u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=yd}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=sink_core}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
T {MB: I_B of 2.75 times the reference (26 uA at tt 27 C), 11 fingers against 4 in bias, for m near 0.25 at full scale at ff 0 C; gm/I near 6 fits under Y at ss 85 C} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1 model=cap_cmim w=44.2u l=44.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l23 lab=in}
C {lab_pin.sym} 400 -270 0 0 {name=l24 lab=vss}
T {C1: with C2 sets f0; X also carries the well and Cgs of M1} 420 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l25 lab=y}
C {lab_pin.sym} 400 130 0 0 {name=l26 lab=vss}
T {C2: small, because the gates of M3 and M2 give about 3 pF at Y; with C1 it puts f0 above the corner, which the output pole brings back} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1B0 model=cap_cmim w=42.5u l=42.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l27 lab=in}
C {lab_pin.sym} 600 -270 0 0 {name=l28 lab=bank1}
T {C1B0: low-noise bank unit; with C2B0 scaled to the whole capacitance of each node, so Q stays, but small enough to keep f0 well above the tone, because HD3 grows with f/f0} 620 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C2B0 model=cap_cmim w=37.4u l=37.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l29 lab=y}
C {lab_pin.sym} 600 130 0 0 {name=l30 lab=bank2}
T {C2B0: low-noise bank unit, sized with C1B0 against the whole capacitance at Y, most of it gate} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -300 0 0 {name=C1B1 model=cap_cmim w=42.5u l=42.5u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -330 0 0 {name=l31 lab=in}
C {lab_pin.sym} 750 -270 0 0 {name=l32 lab=bank1}
C {sg13g2_pr/cap_cmim.sym} 750 100 0 0 {name=C2B1 model=cap_cmim w=37.4u l=37.4u m=1 spiceprefix=X}
C {lab_pin.sym} 750 70 0 0 {name=l33 lab=y}
C {lab_pin.sym} 750 130 0 0 {name=l34 lab=bank2}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C1B2 model=cap_cmim w=42.5u l=42.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l35 lab=in}
C {lab_pin.sym} 900 -270 0 0 {name=l36 lab=bank1}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C2B2 model=cap_cmim w=37.4u l=37.4u m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l37 lab=y}
C {lab_pin.sym} 900 130 0 0 {name=l38 lab=bank2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=S1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l39 lab=bank1}
C {lab_pin.sym} 1080 -200 0 0 {name=l40 lab=mode_b}
C {lab_pin.sym} 1120 -170 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1120 -200 0 0 {name=l42 lab=vss}
T {S1: wide, so the bank zero sits far above the loop crossover} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=S2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l43 lab=bank2}
C {lab_pin.sym} 1080 200 0 0 {name=l44 lab=mode_b}
C {lab_pin.sym} 1120 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l46 lab=vss}
T {S2: same as S1} 1140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M3 l=2u w=123.2u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l48 lab=y}
C {lab_pin.sym} 1620 -270 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1620 -300 0 0 {name=l50 lab=vdd}
T {M3: k = 7, fourteen fingers of M2; no cascode, to keep headroom} 1640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MS l=2u w=103.2u ng=86 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1580 300 0 0 {name=l52 lab=sink_out}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l54 lab=vss}
T {MS: 86 fingers of the bias unit sink k I_B plus I_shift (about 17 uA), which sets VG about 0.1 V below the output CM; 2 um long for a low vdsat under VG} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1080 -700 0 0 {name=l66 lab=mode}
C {lab_pin.sym} 1120 -670 0 0 {name=l67 lab=mode_n}
C {lab_pin.sym} 1120 -700 0 0 {name=l68 lab=vdd}
T {MIP1: mode inverter} 1140 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l69 lab=mode_n}
C {lab_pin.sym} 1080 -600 0 0 {name=l70 lab=mode}
C {lab_pin.sym} 1120 -570 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1120 -600 0 0 {name=l72 lab=vss}
T {MIN1: mode inverter} 1140 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MIP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 -700 0 0 {name=l74 lab=mode_n}
C {lab_pin.sym} 1520 -670 0 0 {name=l75 lab=mode_b}
C {lab_pin.sym} 1520 -700 0 0 {name=l76 lab=vdd}
T {MIP2: drives 40 um of switch gates} 1540 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MIN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l77 lab=mode_b}
C {lab_pin.sym} 1480 -600 0 0 {name=l78 lab=mode_n}
C {lab_pin.sym} 1520 -570 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 -600 0 0 {name=l80 lab=vss}
T {MIN2: drives 40 um of switch gates} 1540 -650 0 0 0.2 0.2 {}
