v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -280 0 0 {name=p4 lab=sink_core}
C {opin.sym} -400 -240 0 0 {name=p5 lab=sink_out}
C {opin.sym} -400 -200 0 0 {name=p6 lab=gate_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=pgate}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 20 -300 0 0 {name=l10 lab=vdd}
T {MPA: PMOS reference diode, fed by MNJ} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l12 lab=pgate}
C {lab_pin.sym} 320 -270 0 0 {name=l13 lab=sink_core}
C {lab_pin.sym} 320 -300 0 0 {name=l14 lab=vdd}
T {MPB: copy for the I_B sinks; long, uncascoded} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPC l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l16 lab=pgate}
C {lab_pin.sym} 620 -270 0 0 {name=l17 lab=sink_out}
C {lab_pin.sym} 620 -300 0 0 {name=l18 lab=vdd}
T {MPC: copy for output sinks} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPD l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 920 -270 0 0 {name=l21 lab=replica}
C {lab_pin.sym} 920 -300 0 0 {name=l22 lab=vdd}
T {MPD: copy for replica sink} 940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNC l=4u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l23 lab=sink_core}
C {lab_pin.sym} 280 100 0 0 {name=l24 lab=sink_core}
C {lab_pin.sym} 320 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l26 lab=vss}
T {MNC: reference of MB, 4 fingers against 9} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNO l=2u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l27 lab=sink_out}
C {lab_pin.sym} 580 100 0 0 {name=l28 lab=sink_out}
C {lab_pin.sym} 620 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l30 lab=vss}
T {MNO: reference of MS, 4 fingers against 63} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MND l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l31 lab=replica}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=replica}
C {lab_pin.sym} 920 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l34 lab=vss}
T {MND: wide for low vdsat, because gate_m1 falls to 0.24 V at ss 85 C} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNG l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l35 lab=gate_m1}
C {lab_pin.sym} 1180 100 0 0 {name=l36 lab=replica}
C {lab_pin.sym} 1220 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l38 lab=vss}
T {MNG: replica current, 10 uA} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M2R l=2u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l40 lab=gate_m1}
C {lab_pin.sym} 1220 -470 0 0 {name=l41 lab=x_replica}
C {lab_pin.sym} 1220 -500 0 0 {name=l42 lab=vdd}
T {M2R: sets vdd - X; its width splits headroom between M1 (ff 85 C) and M2 (ss 0 C)} 1240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M1R l=0.5u w=17u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l43 lab=x_replica}
C {lab_pin.sym} 1180 -300 0 0 {name=l44 lab=gate_m1}
C {lab_pin.sym} 1220 -270 0 0 {name=l45 lab=gate_m1}
C {lab_pin.sym} 1220 -300 0 0 {name=l46 lab=x_replica}
T {M1R: M1 at the replica current density, own n-well} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MNI l=4u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} -320 -100 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} -280 -70 0 0 {name=l92 lab=vss}
C {lab_pin.sym} -280 -100 0 0 {name=l93 lab=vss}
T {MNI: input diode, the IP sinks ibias; long for matching to MNJ} -420 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -100 0 0 {name=MNJ l=4u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=l94 lab=pgate}
C {lab_pin.sym} -170 -100 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} -130 -70 0 0 {name=l96 lab=vss}
C {lab_pin.sym} -130 -100 0 0 {name=l97 lab=vss}
T {MNJ: 1:1 copy of ibias into MPA} -200 -20 0 0 0.2 0.2 {}
