v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=topp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=topn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=hold}
T {Phase chain from hold} -400 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=p9 sig_type=std_logic lab=track1}
C {lab_pin.sym} -320 -300 0 0 {name=p10 sig_type=std_logic lab=hold}
C {lab_pin.sym} -280 -300 0 1 {name=p11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -210 0 0 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -240 0 1 {name=p12 sig_type=std_logic lab=track1}
C {lab_pin.sym} -280 -180 0 1 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -210 0 0 {name=p14 sig_type=std_logic lab=hold}
C {lab_pin.sym} -280 -210 0 1 {name=p15 sig_type=std_logic lab=vss}
T {small input load on the hold line} -230 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=M2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -30 0 1 {name=p17 sig_type=std_logic lab=hold1}
C {lab_pin.sym} -320 -60 0 0 {name=p18 sig_type=std_logic lab=track1}
C {lab_pin.sym} -280 -60 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 30 0 0 {name=M2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 0 0 1 {name=p20 sig_type=std_logic lab=hold1}
C {lab_pin.sym} -280 60 0 1 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 30 0 0 {name=p22 sig_type=std_logic lab=track1}
C {lab_pin.sym} -280 30 0 1 {name=p23 sig_type=std_logic lab=vss}
T {drives both PMOS gates and pull-downs, fast edge sets the sampling instant} -230 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 180 0 0 {name=M3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 210 0 1 {name=p25 sig_type=std_logic lab=track2}
C {lab_pin.sym} -320 180 0 0 {name=p26 sig_type=std_logic lab=hold1}
C {lab_pin.sym} -280 180 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 270 0 0 {name=M3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 240 0 1 {name=p28 sig_type=std_logic lab=track2}
C {lab_pin.sym} -280 300 0 1 {name=p29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 270 0 0 {name=p30 sig_type=std_logic lab=hold1}
C {lab_pin.sym} -280 270 0 1 {name=p31 sig_type=std_logic lab=vss}
T {late phase, light load} -230 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 420 0 0 {name=M4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 390 0 1 {name=p32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 450 0 1 {name=p33 sig_type=std_logic lab=hold2}
C {lab_pin.sym} -320 420 0 0 {name=p34 sig_type=std_logic lab=track2}
C {lab_pin.sym} -280 420 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 510 0 0 {name=M4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 480 0 1 {name=p36 sig_type=std_logic lab=hold2}
C {lab_pin.sym} -280 540 0 1 {name=p37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 510 0 0 {name=p38 sig_type=std_logic lab=track2}
C {lab_pin.sym} -280 510 0 1 {name=p39 sig_type=std_logic lab=vss}
T {delay only} -230 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 660 0 0 {name=M5p l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 630 0 1 {name=p40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 690 0 1 {name=p41 sig_type=std_logic lab=track3}
C {lab_pin.sym} -320 660 0 0 {name=p42 sig_type=std_logic lab=hold2}
C {lab_pin.sym} -280 660 0 1 {name=p43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 750 0 0 {name=M5n l=0.25u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 720 0 1 {name=p44 sig_type=std_logic lab=track3}
C {lab_pin.sym} -280 780 0 1 {name=p45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 750 0 0 {name=p46 sig_type=std_logic lab=hold2}
C {lab_pin.sym} -280 750 0 1 {name=p47 sig_type=std_logic lab=vss}
T {L = 0.25u for delay; 0.5u kicked track3 0.18 V past vdd at ff} -230 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 900 0 0 {name=M6p l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 870 0 1 {name=p48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 930 0 1 {name=p49 sig_type=std_logic lab=hold3}
C {lab_pin.sym} -320 900 0 0 {name=p50 sig_type=std_logic lab=track3}
C {lab_pin.sym} -280 900 0 1 {name=p51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 990 0 0 {name=M6n l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 960 0 1 {name=p52 sig_type=std_logic lab=hold3}
C {lab_pin.sym} -280 1020 0 1 {name=p53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 990 0 0 {name=p54 sig_type=std_logic lab=track3}
C {lab_pin.sym} -280 990 0 1 {name=p55 sig_type=std_logic lab=vss}
T {slow release keeps Cb grounded until g is up} -230 930 0 0 0.2 0.2 {}
T {Bootstrapped gate, P side} 300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=p56 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -270 0 1 {name=p57 sig_type=std_logic lab=topp}
C {lab_pin.sym} 280 -300 0 0 {name=p58 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 -300 0 1 {name=p59 sig_type=std_logic lab=vss}
T {switch, Ron well below the 6 kOhm source} 370 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=p60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 -270 0 1 {name=p61 sig_type=std_logic lab=topp}
C {lab_pin.sym} 680 -300 0 0 {name=p62 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 720 -300 0 1 {name=p63 sig_type=std_logic lab=vdd}
T {covers the top of the range at ff} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=p64 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -110 0 1 {name=p65 sig_type=std_logic lab=cbotp}
C {lab_pin.sym} 280 -140 0 0 {name=p66 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 -140 0 1 {name=p67 sig_type=std_logic lab=vss}
T {lifts the capacitor bottom to vin} 370 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -140 0 0 {name=C10 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -170 0 0 {name=p68 sig_type=std_logic lab=ctopp}
C {lab_pin.sym} 700 -110 0 0 {name=p69 sig_type=std_logic lab=cbotp}
T {152 fF, ten times the gate node load} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=p70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 50 0 1 {name=p71 sig_type=std_logic lab=ctopp}
C {lab_pin.sym} 280 20 0 0 {name=p72 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 20 0 1 {name=p73 sig_type=std_logic lab=ctopp}
T {recharges Cb in hold, own well on ctop} 370 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 20 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=p74 sig_type=std_logic lab=ctopp}
C {lab_pin.sym} 720 50 0 1 {name=p75 sig_type=std_logic lab=gp}
C {lab_pin.sym} 680 20 0 0 {name=p76 sig_type=std_logic lab=nxp}
C {lab_pin.sym} 720 20 0 1 {name=p77 sig_type=std_logic lab=ctopp}
T {connects Cb to the gate, own well on ctop} 770 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=p78 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 210 0 1 {name=p79 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 280 180 0 0 {name=p80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 180 0 1 {name=p81 sig_type=std_logic lab=vss}
T {cascode keeps Vgd below vdd} 370 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=p82 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 720 210 0 1 {name=p83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 180 0 0 {name=p84 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 720 180 0 1 {name=p85 sig_type=std_logic lab=vss}
T {gate pull-down, sets the sampling edge} 770 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=p86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=p87 sig_type=std_logic lab=nxp}
C {lab_pin.sym} 280 340 0 0 {name=p88 sig_type=std_logic lab=track2}
C {lab_pin.sym} 320 340 0 1 {name=p89 sig_type=std_logic lab=vdd}
T {turns the gate PMOS off in hold} 370 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=p90 sig_type=std_logic lab=nxp}
C {lab_pin.sym} 720 370 0 1 {name=p91 sig_type=std_logic lab=cbotp}
C {lab_pin.sym} 680 340 0 0 {name=p92 sig_type=std_logic lab=track2}
C {lab_pin.sym} 720 340 0 1 {name=p93 sig_type=std_logic lab=vss}
T {starts the boost at track} 770 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=p94 sig_type=std_logic lab=nxp}
C {lab_pin.sym} 320 530 0 1 {name=p95 sig_type=std_logic lab=cbotp}
C {lab_pin.sym} 280 500 0 0 {name=p96 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 500 0 1 {name=p97 sig_type=std_logic lab=vss}
T {holds nx at vin while boosted} 370 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=p98 sig_type=std_logic lab=cbotp}
C {lab_pin.sym} 720 530 0 1 {name=p99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 500 0 0 {name=p100 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 720 500 0 1 {name=p101 sig_type=std_logic lab=vss}
T {grounds Cb from after the switch opens until g is up} 770 490 0 0 0.2 0.2 {}
T {Bootstrapped gate, N side} 1300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=p102 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 -270 0 1 {name=p103 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1280 -300 0 0 {name=p104 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -300 0 1 {name=p105 sig_type=std_logic lab=vss}
T {switch, Ron well below the 6 kOhm source} 1370 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=p106 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1720 -270 0 1 {name=p107 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1680 -300 0 0 {name=p108 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1720 -300 0 1 {name=p109 sig_type=std_logic lab=vdd}
T {covers the top of the range at ff} 1770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -140 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=p110 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 -110 0 1 {name=p111 sig_type=std_logic lab=cbotn}
C {lab_pin.sym} 1280 -140 0 0 {name=p112 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -140 0 1 {name=p113 sig_type=std_logic lab=vss}
T {lifts the capacitor bottom to vin} 1370 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -140 0 0 {name=C30 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 0 {name=p114 sig_type=std_logic lab=ctopn}
C {lab_pin.sym} 1700 -110 0 0 {name=p115 sig_type=std_logic lab=cbotn}
T {152 fF, ten times the gate node load} 1760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 20 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=p116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 50 0 1 {name=p117 sig_type=std_logic lab=ctopn}
C {lab_pin.sym} 1280 20 0 0 {name=p118 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 20 0 1 {name=p119 sig_type=std_logic lab=ctopn}
T {recharges Cb in hold, own well on ctop} 1370 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 20 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 1 {name=p120 sig_type=std_logic lab=ctopn}
C {lab_pin.sym} 1720 50 0 1 {name=p121 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1680 20 0 0 {name=p122 sig_type=std_logic lab=nxn}
C {lab_pin.sym} 1720 20 0 1 {name=p123 sig_type=std_logic lab=ctopn}
T {connects Cb to the gate, own well on ctop} 1770 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=p124 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 210 0 1 {name=p125 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 1280 180 0 0 {name=p126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 180 0 1 {name=p127 sig_type=std_logic lab=vss}
T {cascode keeps Vgd below vdd} 1370 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 150 0 1 {name=p128 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 1720 210 0 1 {name=p129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 180 0 0 {name=p130 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1720 180 0 1 {name=p131 sig_type=std_logic lab=vss}
T {gate pull-down, sets the sampling edge} 1770 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 340 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 310 0 1 {name=p132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 370 0 1 {name=p133 sig_type=std_logic lab=nxn}
C {lab_pin.sym} 1280 340 0 0 {name=p134 sig_type=std_logic lab=track2}
C {lab_pin.sym} 1320 340 0 1 {name=p135 sig_type=std_logic lab=vdd}
T {turns the gate PMOS off in hold} 1370 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 340 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 310 0 1 {name=p136 sig_type=std_logic lab=nxn}
C {lab_pin.sym} 1720 370 0 1 {name=p137 sig_type=std_logic lab=cbotn}
C {lab_pin.sym} 1680 340 0 0 {name=p138 sig_type=std_logic lab=track2}
C {lab_pin.sym} 1720 340 0 1 {name=p139 sig_type=std_logic lab=vss}
T {starts the boost at track} 1770 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=p140 sig_type=std_logic lab=nxn}
C {lab_pin.sym} 1320 530 0 1 {name=p141 sig_type=std_logic lab=cbotn}
C {lab_pin.sym} 1280 500 0 0 {name=p142 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 500 0 1 {name=p143 sig_type=std_logic lab=vss}
T {holds nx at vin while boosted} 1370 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=p144 sig_type=std_logic lab=cbotn}
C {lab_pin.sym} 1720 530 0 1 {name=p145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 500 0 0 {name=p146 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 1720 500 0 1 {name=p147 sig_type=std_logic lab=vss}
T {grounds Cb from after the switch opens until g is up} 1770 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=p200 sig_type=std_logic lab=cbotp}
C {lab_pin.sym} 720 690 0 1 {name=p201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 660 0 0 {name=p202 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 720 660 0 1 {name=p203 sig_type=std_logic lab=vss}
T {grounds Cb two stages after g falls, so that Cb cannot pull cbot below vss at the hold edge} 770 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 660 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 1 {name=p204 sig_type=std_logic lab=cbotn}
C {lab_pin.sym} 1720 690 0 1 {name=p205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 660 0 0 {name=p206 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1720 660 0 1 {name=p207 sig_type=std_logic lab=vss}
T {grounds Cb two stages after g falls, so that Cb cannot pull cbot below vss at the hold edge} 1770 650 0 0 0.2 0.2 {}
