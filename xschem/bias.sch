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
C {opin.sym} -400 -160 0 0 {name=p7 lab=tia_n}
C {opin.sym} -400 -120 0 0 {name=p8 lab=tia_p}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RB w=1e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 0 -270 0 0 {name=l8 lab=ngate}
T {RB: drops about 0.2 V, so the cascode gates on ibias leave MNI and MNJ just saturated} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNIC l=0.5u w=9.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=ngate}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=ni}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=vss}
T {MNIC: input cascode, wide for a low saturation voltage} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNI l=4u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=ni}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=vss}
T {MNI: input device, the IP sinks ibias; long for matching to MNJ} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MNJC l=0.5u w=9.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 920 -270 0 0 {name=l19 lab=nj}
C {lab_pin.sym} 920 -300 0 0 {name=l20 lab=vss}
T {MNJC: output cascode of the reference mirror} 940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNJ l=4u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l21 lab=nj}
C {lab_pin.sym} 1180 -300 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 1220 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -300 0 0 {name=l24 lab=vss}
T {MNJ: 1:1 copy of ibias into MPA} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNK l=4u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l25 lab=pcas}
C {lab_pin.sym} 1480 -300 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 1520 -270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1520 -300 0 0 {name=l28 lab=vss}
T {MNK: feeds the cascode bias diode MPK; not a copy that matters} 1540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPK l=2u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} 20 100 0 0 {name=l32 lab=vdd}
T {MPK: narrower than MPA, so pcas leaves the PMOS copies about 0.1 V above their saturation voltage} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPA l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 320 130 0 0 {name=l35 lab=pa}
C {lab_pin.sym} 320 100 0 0 {name=l36 lab=vdd}
T {MPA: PMOS reference, wide for a low |Vgs| that leaves room for MNJC at ss 85 C} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPAC l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=pa}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=pcas}
C {lab_pin.sym} 620 130 0 0 {name=l39 lab=pgate}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=pa}
T {MPAC: reference cascode, own n-well; MPA's gate is taken above it} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPB l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 920 130 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 920 100 0 0 {name=l44 lab=vdd}
T {MPB: copy for the I_B sinks} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPBC l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=sink_core}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=pb}
T {MPBC: cascode, own n-well} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MPC l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 1520 130 0 0 {name=l51 lab=pc}
C {lab_pin.sym} 1520 100 0 0 {name=l52 lab=vdd}
T {MPC: copy for the output sinks} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPCC l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l53 lab=pc}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 20 530 0 0 {name=l55 lab=sink_out}
C {lab_pin.sym} 20 500 0 0 {name=l56 lab=pc}
T {MPCC: cascode, own n-well} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPD l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 320 530 0 0 {name=l59 lab=pd}
C {lab_pin.sym} 320 500 0 0 {name=l60 lab=vdd}
T {MPD: copy for the replica sink} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPDC l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 580 500 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 620 530 0 0 {name=l63 lab=replica}
C {lab_pin.sym} 620 500 0 0 {name=l64 lab=pd}
T {MPDC: cascode, own n-well} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNC l=4u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l65 lab=sink_core}
C {lab_pin.sym} 880 500 0 0 {name=l66 lab=sink_core}
C {lab_pin.sym} 920 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l68 lab=vss}
T {MNC: reference of MB, 4 fingers against 11; single, to match the single sink} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNO l=2u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l69 lab=sink_out}
C {lab_pin.sym} 1180 500 0 0 {name=l70 lab=sink_out}
C {lab_pin.sym} 1220 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l72 lab=vss}
T {MNO: reference of MS, 4 fingers against 86, as long as MS} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MND l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l73 lab=replica}
C {lab_pin.sym} 1480 500 0 0 {name=l74 lab=replica}
C {lab_pin.sym} 1520 530 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l76 lab=vss}
T {MND: wide for low vdsat, because gate_m1 falls to 0.24 V at ss 85 C} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNG l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l77 lab=gate_m1}
C {lab_pin.sym} -20 900 0 0 {name=l78 lab=replica}
C {lab_pin.sym} 20 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l80 lab=vss}
T {MNG: replica current, 10 uA; no room for a cascode under gate_m1} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M2R l=2u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l82 lab=gate_m1}
C {lab_pin.sym} 320 930 0 0 {name=l83 lab=x_replica}
C {lab_pin.sym} 320 900 0 0 {name=l84 lab=vdd}
T {M2R: sets vdd - X; its width splits headroom between M1 (ff 85 C) and M2 (ss 0 C)} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M1R l=0.5u w=17u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l85 lab=x_replica}
C {lab_pin.sym} 580 900 0 0 {name=l86 lab=gate_m1}
C {lab_pin.sym} 620 930 0 0 {name=l87 lab=gate_m1}
C {lab_pin.sym} 620 900 0 0 {name=l88 lab=x_replica}
T {M1R: M1 at the replica current density, own n-well} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MPE l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 920 930 0 0 {name=l91 lab=pe}
C {lab_pin.sym} 920 900 0 0 {name=l92 lab=vdd}
T {MPE: copy for the TIA's NMOS reference} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPEC l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l93 lab=pe}
C {lab_pin.sym} 1180 900 0 0 {name=l94 lab=pcas}
C {lab_pin.sym} 1220 930 0 0 {name=l95 lab=tia_n}
C {lab_pin.sym} 1220 900 0 0 {name=l96 lab=pe}
T {MPEC: cascode, own n-well} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNEC l=0.5u w=9.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l97 lab=tia_p}
C {lab_pin.sym} 1480 900 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 1520 930 0 0 {name=l99 lab=ne}
C {lab_pin.sym} 1520 900 0 0 {name=l100 lab=vss}
T {MNEC: cascode of the TIA's PMOS reference copy, gate on ibias as MNJC} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MNE l=4u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l101 lab=ne}
C {lab_pin.sym} 1780 900 0 0 {name=l102 lab=ngate}
C {lab_pin.sym} 1820 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l104 lab=vss}
T {MNE: 1:1 copy of ibias, sinks the TIA's PMOS reference} 1840 850 0 0 0.2 0.2 {}
