v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vgp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vgn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=mode}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=tia_n}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=tia_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=mode}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=mode_n}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {MIP1: mode inverter} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=mode_n}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=mode}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vss}
T {MIN1: mode inverter} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=mode_n}
C {lab_pin.sym} 820 -270 0 0 {name=l11 lab=mode_b}
C {lab_pin.sym} 820 -300 0 0 {name=l12 lab=vdd}
T {MIP2: drives the bank switches, 20 um of gates} 840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l13 lab=mode_b}
C {lab_pin.sym} 1180 -300 0 0 {name=l14 lab=mode_n}
C {lab_pin.sym} 1220 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 -300 0 0 {name=l16 lab=vss}
T {MIN2: drives the bank switches} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNR l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l17 lab=tia_n}
C {lab_pin.sym} 1580 -300 0 0 {name=l18 lab=tia_n}
C {lab_pin.sym} 1620 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 -300 0 0 {name=l20 lab=vss}
T {MNR: NMOS reference diode, 10 uA from the bias cell; the shift sinks and the detector sink copy it} 1640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPR l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l22 lab=tia_p}
C {lab_pin.sym} 2020 -270 0 0 {name=l23 lab=tia_p}
C {lab_pin.sym} 2020 -300 0 0 {name=l24 lab=vdd}
T {MPR: PMOS reference diode, 10 uA into the bias cell; W/L 12 keeps the copies' saturation voltage near 0.1 V} 2040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=tia_p}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vdd}
T {MT: input pair tail, 40 uA; single device, because the tail sits about 0.26 V below vdd at ss 0 C} 40 -50 0 0 0.2 0.2 {}
C {vsource.sym} 400 0 0 0 {name=Vloopp value=0 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l29 lab=vgp}
C {lab_pin.sym} 400 30 0 0 {name=l30 lab=gp}
T {Vloopp, Vloopn: 0 V breaks of the differential loop at the pair gates, for the loop-gain probe} 440 -50 0 0 0.2 0.2 {}
C {vsource.sym} 800 0 0 0 {name=Vloopn value=0 savecurrent=false}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=vgn}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=o1n}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=tail}
T {MP1, MP2: PMOS input pair in its own n-well, weak inversion (gm/I near 20) for noise and a low |Vgs| above VG} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 1620 30 0 0 {name=l39 lab=o1p}
C {lab_pin.sym} 1620 0 0 0 {name=l40 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MLC1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=o1p}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=cmfb_l}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=vss}
T {MLC1, MLC2: first-stage loads, 20 uA each, their whole current set by the CMFB, so its error amplifier runs balanced} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MLC2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l45 lab=o1n}
C {lab_pin.sym} -20 300 0 0 {name=l46 lab=cmfb_l}
C {lab_pin.sym} 20 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RZP w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l49 lab=o1p}
C {lab_pin.sym} 400 330 0 0 {name=l50 lab=zp}
T {RZP, RZN: Miller zero moved into the left half plane (about 1.6 kOhm against 1/gm5 of 0.9 kOhm)} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RZN w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l51 lab=o1n}
C {lab_pin.sym} 800 330 0 0 {name=l52 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l53 lab=zp}
C {lab_pin.sym} 1200 330 0 0 {name=l54 lab=outp}
T {CCP, CCN: Miller capacitors, 1.0 pF, a GBW near 55 MHz with the 0.35 mS pair} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l55 lab=zn}
C {lab_pin.sym} 1600 330 0 0 {name=l56 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M5P l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1980 300 0 0 {name=l58 lab=o1p}
C {lab_pin.sym} 2020 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l60 lab=vss}
T {M5P, M5N: common-source outputs, scaled with M6's current, so the first stage's output level stays put} 2040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5N l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=o1n}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M6P l=1u w=180u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=tia_p}
C {lab_pin.sym} 420 630 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=vdd}
T {M6P, M6N: output loads, 150 uA, so the peak of k i_in swings the output stage by a third of its current; at 100 uA its curvature alone gave HD3 near 56 dB at ff 0 C} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M6N l=1u w=180u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=tia_p}
C {lab_pin.sym} 820 630 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 820 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RFP w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=vgp}
T {RFP, RFN: R_F of 6.24 kOhm at tt, k R_F = 43.7 kOhm} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RFN w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1600 630 0 0 {name=l76 lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CFP model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 2000 630 0 0 {name=l78 lab=vgp}
T {CFP, CFN: C_F of 1.85 pF, output pole near 14 MHz, which centres f-3dB in its window} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CFN model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 0 930 0 0 {name=l80 lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CBP model=cap_cmim w=66.5u l=66.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 400 930 0 0 {name=l82 lab=bankp}
T {CBP, CBN: low-noise C_F bank, 6.6 pF, output pole near 3 MHz, which sets f-3dB in low-noise mode below the raised f0 of the core} 440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CBN model=cap_cmim w=66.5u l=66.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 800 930 0 0 {name=l84 lab=bankn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=SBP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=bankp}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=mode_b}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=vgp}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
T {SBP, SBN: connect the bank to VG in low-noise mode; VG hardly moves, so the switch carries no swing} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=SBN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=bankn}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=mode_b}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=vgn}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=SSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=mode_b}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=bankp}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=vdd}
T {SSP, SSN: short the bank in wide mode, so its lower plate follows the output inside the rails} 2040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=SSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=outn}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=mode_b}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=bankn}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RCP w=1e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 400 1230 0 0 {name=l102 lab=sense}
T {RCP, RCN: CM sense, 49 kOhm each, a small load on the outputs} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RCN w=1e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 800 1230 0 0 {name=l104 lab=sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l105 lab=sense}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 lab=tia_n}
C {lab_pin.sym} 1220 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l108 lab=vss}
T {MSS: 5 uA shift sink, sense sits about 0.12 V below the output CM, where the PMOS error pair works at ss 0 C} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RT w=1e-6 l=226e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1600 1230 0 0 {name=l110 lab=ref}
T {RT, RB: reference 0.42 vdd, their parallel value equals RCP/2} 1640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RB w=1e-6 l=164e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l111 lab=ref}
C {lab_pin.sym} 2000 1230 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MSR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=ref}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=tia_n}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=vss}
T {MSR: same shift on the reference, so the shift cancels} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MCT l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l118 lab=tia_p}
C {lab_pin.sym} 420 1530 0 0 {name=l119 lab=ctail}
C {lab_pin.sym} 420 1500 0 0 {name=l120 lab=vdd}
T {MCT: CMFB pair tail, 20 uA} 440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l121 lab=ctail}
C {lab_pin.sym} 780 1500 0 0 {name=l122 lab=sense}
C {lab_pin.sym} 820 1530 0 0 {name=l123 lab=cmfb}
C {lab_pin.sym} 820 1500 0 0 {name=l124 lab=ctail}
T {MC1, MC2: CMFB error pair, own n-well} 840 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l125 lab=ctail}
C {lab_pin.sym} 1180 1500 0 0 {name=l126 lab=ref}
C {lab_pin.sym} 1220 1530 0 0 {name=l127 lab=cdummy}
C {lab_pin.sym} 1220 1500 0 0 {name=l128 lab=ctail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MD1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l129 lab=cmfb}
C {lab_pin.sym} 1580 1500 0 0 {name=l130 lab=cmfb}
C {lab_pin.sym} 1620 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l132 lab=vss}
T {MD1: diode of the loads, 1 to 2; short, so the CM loop's pole at cmfb lies above 150 MHz} 1640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l133 lab=cdummy}
C {lab_pin.sym} 1980 1500 0 0 {name=l134 lab=cdummy}
C {lab_pin.sym} 2020 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l136 lab=vss}
T {MD2: matches MC2's drain to MC1's} 2040 1450 0 0 0.2 0.2 {}
C {vsource.sym} 0 1800 0 0 {name=Vloopc value=0 savecurrent=false}
C {lab_pin.sym} 0 1770 0 0 {name=l137 lab=cmfb}
C {lab_pin.sym} 0 1830 0 0 {name=l138 lab=cmfb_l}
T {Vloopc: 0 V break of the CM loop for the loop-gain probe} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MA l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l139 lab=tail}
C {lab_pin.sym} 380 1800 0 0 {name=l140 lab=tia_p}
C {lab_pin.sym} 420 1830 0 0 {name=l141 lab=detect}
C {lab_pin.sym} 420 1800 0 0 {name=l142 lab=tail}
T {MA: start-up detector; conducts only when the tail node rises toward vdd, when the pair is off} 440 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MDS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l143 lab=detect}
C {lab_pin.sym} 780 1800 0 0 {name=l144 lab=tia_n}
C {lab_pin.sym} 820 1830 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l146 lab=vss}
T {MDS: holds detect low, 2.5 uA against MA's subthreshold leak in normal operation} 840 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MCLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l147 lab=outp}
C {lab_pin.sym} 1180 1800 0 0 {name=l148 lab=detect}
C {lab_pin.sym} 1220 1830 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l150 lab=vss}
T {MCLP, MCLN: clamp the outputs down, so VG falls and the pair turns on; off in normal operation} 1240 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MCLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l151 lab=outn}
C {lab_pin.sym} 1580 1800 0 0 {name=l152 lab=detect}
C {lab_pin.sym} 1620 1830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l154 lab=vss}
