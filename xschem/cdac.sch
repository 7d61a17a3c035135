v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -870 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -840 0 0 {name=p3 lab=topp}
C {iopin.sym} -600 -810 0 0 {name=p4 lab=topn}
C {ipin.sym} -600 -780 0 0 {name=p5 lab=dp6}
C {ipin.sym} -600 -750 0 0 {name=p6 lab=dp5}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=dp4}
C {ipin.sym} -600 -690 0 0 {name=p8 lab=dp3}
C {ipin.sym} -600 -660 0 0 {name=p9 lab=dp2}
C {ipin.sym} -600 -630 0 0 {name=p10 lab=dp1}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=dp0}
C {ipin.sym} -600 -570 0 0 {name=p12 lab=dn6}
C {ipin.sym} -600 -540 0 0 {name=p13 lab=dn5}
C {ipin.sym} -600 -510 0 0 {name=p14 lab=dn4}
C {ipin.sym} -600 -480 0 0 {name=p15 lab=dn3}
C {ipin.sym} -600 -450 0 0 {name=p16 lab=dn2}
C {ipin.sym} -600 -420 0 0 {name=p17 lab=dn1}
C {ipin.sym} -600 -390 0 0 {name=p18 lab=dn0}
T {P array} -400 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=Mp6ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -570 0 1 {name=p20 sig_type=std_logic lab=bp6a}
C {lab_pin.sym} -420 -600 0 0 {name=p21 sig_type=std_logic lab=dp6}
C {lab_pin.sym} -380 -600 0 1 {name=p22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -510 0 0 {name=Mp6an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -540 0 1 {name=p23 sig_type=std_logic lab=bp6a}
C {lab_pin.sym} -380 -480 0 1 {name=p24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -510 0 0 {name=p25 sig_type=std_logic lab=dp6}
C {lab_pin.sym} -380 -510 0 1 {name=p26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=Mp6bp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -570 0 1 {name=p28 sig_type=std_logic lab=bp6b}
C {lab_pin.sym} -220 -600 0 0 {name=p29 sig_type=std_logic lab=bp6a}
C {lab_pin.sym} -180 -600 0 1 {name=p30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -510 0 0 {name=Mp6bn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -540 0 1 {name=p31 sig_type=std_logic lab=bp6b}
C {lab_pin.sym} -180 -480 0 1 {name=p32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -510 0 0 {name=p33 sig_type=std_logic lab=bp6a}
C {lab_pin.sym} -180 -510 0 1 {name=p34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mp6cp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=p36 sig_type=std_logic lab=bp6}
C {lab_pin.sym} -20 -600 0 0 {name=p37 sig_type=std_logic lab=bp6b}
C {lab_pin.sym} 20 -600 0 1 {name=p38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -510 0 0 {name=Mp6cn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -540 0 1 {name=p39 sig_type=std_logic lab=bp6}
C {lab_pin.sym} 20 -480 0 1 {name=p40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -510 0 0 {name=p41 sig_type=std_logic lab=bp6b}
C {lab_pin.sym} 20 -510 0 1 {name=p42 sig_type=std_logic lab=vss}
T {64 units and about 70 fF of drawn wiring; last stage raised from 2/4 um when the array was drawn} 70 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -560 0 0 {name=Cp6[63:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -590 0 0 {name=p43 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 -530 0 0 {name=p44 sig_type=std_logic lab=bp6}
T {64 units, one instance each} 560 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -340 0 0 {name=Mp5ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 1 {name=p47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -310 0 1 {name=p48 sig_type=std_logic lab=bp5a}
C {lab_pin.sym} -420 -340 0 0 {name=p49 sig_type=std_logic lab=dp5}
C {lab_pin.sym} -380 -340 0 1 {name=p50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -250 0 0 {name=Mp5an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -280 0 1 {name=p51 sig_type=std_logic lab=bp5a}
C {lab_pin.sym} -380 -220 0 1 {name=p52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -250 0 0 {name=p53 sig_type=std_logic lab=dp5}
C {lab_pin.sym} -380 -250 0 1 {name=p54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -340 0 0 {name=Mp5bp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=p55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -310 0 1 {name=p56 sig_type=std_logic lab=bp5b}
C {lab_pin.sym} -220 -340 0 0 {name=p57 sig_type=std_logic lab=bp5a}
C {lab_pin.sym} -180 -340 0 1 {name=p58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=Mp5bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=p59 sig_type=std_logic lab=bp5b}
C {lab_pin.sym} -180 -220 0 1 {name=p60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -250 0 0 {name=p61 sig_type=std_logic lab=bp5a}
C {lab_pin.sym} -180 -250 0 1 {name=p62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=Mp5cp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=p63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -310 0 1 {name=p64 sig_type=std_logic lab=bp5}
C {lab_pin.sym} -20 -340 0 0 {name=p65 sig_type=std_logic lab=bp5b}
C {lab_pin.sym} 20 -340 0 1 {name=p66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=Mp5cn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=p67 sig_type=std_logic lab=bp5}
C {lab_pin.sym} 20 -220 0 1 {name=p68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -250 0 0 {name=p69 sig_type=std_logic lab=bp5b}
C {lab_pin.sym} 20 -250 0 1 {name=p70 sig_type=std_logic lab=vss}
T {half the load of the MSB driver} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=Cp5[31:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=p71 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 -270 0 0 {name=p72 sig_type=std_logic lab=bp5}
T {32 units, one instance each} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=Mp4ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -110 0 1 {name=p75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -50 0 1 {name=p76 sig_type=std_logic lab=bp4a}
C {lab_pin.sym} -420 -80 0 0 {name=p77 sig_type=std_logic lab=dp4}
C {lab_pin.sym} -380 -80 0 1 {name=p78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 10 0 0 {name=Mp4an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -20 0 1 {name=p79 sig_type=std_logic lab=bp4a}
C {lab_pin.sym} -380 40 0 1 {name=p80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 10 0 0 {name=p81 sig_type=std_logic lab=dp4}
C {lab_pin.sym} -380 10 0 1 {name=p82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=Mp4bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=p83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -50 0 1 {name=p84 sig_type=std_logic lab=bp4b}
C {lab_pin.sym} -220 -80 0 0 {name=p85 sig_type=std_logic lab=bp4a}
C {lab_pin.sym} -180 -80 0 1 {name=p86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 10 0 0 {name=Mp4bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -20 0 1 {name=p87 sig_type=std_logic lab=bp4b}
C {lab_pin.sym} -180 40 0 1 {name=p88 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 10 0 0 {name=p89 sig_type=std_logic lab=bp4a}
C {lab_pin.sym} -180 10 0 1 {name=p90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=Mp4cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=p91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=p92 sig_type=std_logic lab=bp4}
C {lab_pin.sym} -20 -80 0 0 {name=p93 sig_type=std_logic lab=bp4b}
C {lab_pin.sym} 20 -80 0 1 {name=p94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 10 0 0 {name=Mp4cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=p95 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 20 40 0 1 {name=p96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 10 0 0 {name=p97 sig_type=std_logic lab=bp4b}
C {lab_pin.sym} 20 10 0 1 {name=p98 sig_type=std_logic lab=vss}
T {quarter size} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -40 0 0 {name=Cp4[15:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -70 0 0 {name=p99 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 -10 0 0 {name=p100 sig_type=std_logic lab=bp4}
T {16 units, one instance each} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 180 0 0 {name=Mp3ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 150 0 1 {name=p101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 210 0 1 {name=p102 sig_type=std_logic lab=bp3a}
C {lab_pin.sym} -420 180 0 0 {name=p103 sig_type=std_logic lab=dp3}
C {lab_pin.sym} -380 180 0 1 {name=p104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 270 0 0 {name=Mp3an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 240 0 1 {name=p105 sig_type=std_logic lab=bp3a}
C {lab_pin.sym} -380 300 0 1 {name=p106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 270 0 0 {name=p107 sig_type=std_logic lab=dp3}
C {lab_pin.sym} -380 270 0 1 {name=p108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 180 0 0 {name=Mp3bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=p109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 210 0 1 {name=p110 sig_type=std_logic lab=bp3b}
C {lab_pin.sym} -220 180 0 0 {name=p111 sig_type=std_logic lab=bp3a}
C {lab_pin.sym} -180 180 0 1 {name=p112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 270 0 0 {name=Mp3bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 240 0 1 {name=p113 sig_type=std_logic lab=bp3b}
C {lab_pin.sym} -180 300 0 1 {name=p114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 270 0 0 {name=p115 sig_type=std_logic lab=bp3a}
C {lab_pin.sym} -180 270 0 1 {name=p116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=Mp3cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=p117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=p118 sig_type=std_logic lab=bp3}
C {lab_pin.sym} -20 180 0 0 {name=p119 sig_type=std_logic lab=bp3b}
C {lab_pin.sym} 20 180 0 1 {name=p120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=Mp3cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 240 0 1 {name=p121 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 20 300 0 1 {name=p122 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 270 0 0 {name=p123 sig_type=std_logic lab=bp3b}
C {lab_pin.sym} 20 270 0 1 {name=p124 sig_type=std_logic lab=vss}
T {minimum chain} 70 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 220 0 0 {name=Cp3[7:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=p125 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 250 0 0 {name=p126 sig_type=std_logic lab=bp3}
T {8 units, one instance each} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 440 0 0 {name=Mp2ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 410 0 1 {name=p127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 470 0 1 {name=p128 sig_type=std_logic lab=bp2a}
C {lab_pin.sym} -420 440 0 0 {name=p129 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -380 440 0 1 {name=p130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 530 0 0 {name=Mp2an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 500 0 1 {name=p131 sig_type=std_logic lab=bp2a}
C {lab_pin.sym} -380 560 0 1 {name=p132 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 530 0 0 {name=p133 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -380 530 0 1 {name=p134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 440 0 0 {name=Mp2bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 410 0 1 {name=p135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 470 0 1 {name=p136 sig_type=std_logic lab=bp2b}
C {lab_pin.sym} -220 440 0 0 {name=p137 sig_type=std_logic lab=bp2a}
C {lab_pin.sym} -180 440 0 1 {name=p138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 530 0 0 {name=Mp2bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 500 0 1 {name=p139 sig_type=std_logic lab=bp2b}
C {lab_pin.sym} -180 560 0 1 {name=p140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 530 0 0 {name=p141 sig_type=std_logic lab=bp2a}
C {lab_pin.sym} -180 530 0 1 {name=p142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mp2cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=p143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=p144 sig_type=std_logic lab=bp2}
C {lab_pin.sym} -20 440 0 0 {name=p145 sig_type=std_logic lab=bp2b}
C {lab_pin.sym} 20 440 0 1 {name=p146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 530 0 0 {name=Mp2cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=p147 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 20 560 0 1 {name=p148 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 530 0 0 {name=p149 sig_type=std_logic lab=bp2b}
C {lab_pin.sym} 20 530 0 1 {name=p150 sig_type=std_logic lab=vss}
T {minimum chain} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 480 0 0 {name=Cp2[3:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=p151 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 510 0 0 {name=p152 sig_type=std_logic lab=bp2}
T {4 units, one instance each} 560 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 700 0 0 {name=Mp1ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=p153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 730 0 1 {name=p154 sig_type=std_logic lab=bp1a}
C {lab_pin.sym} -420 700 0 0 {name=p155 sig_type=std_logic lab=dp1}
C {lab_pin.sym} -380 700 0 1 {name=p156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 790 0 0 {name=Mp1an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 760 0 1 {name=p157 sig_type=std_logic lab=bp1a}
C {lab_pin.sym} -380 820 0 1 {name=p158 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 790 0 0 {name=p159 sig_type=std_logic lab=dp1}
C {lab_pin.sym} -380 790 0 1 {name=p160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=Mp1bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=p161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 730 0 1 {name=p162 sig_type=std_logic lab=bp1b}
C {lab_pin.sym} -220 700 0 0 {name=p163 sig_type=std_logic lab=bp1a}
C {lab_pin.sym} -180 700 0 1 {name=p164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 790 0 0 {name=Mp1bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 760 0 1 {name=p165 sig_type=std_logic lab=bp1b}
C {lab_pin.sym} -180 820 0 1 {name=p166 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 790 0 0 {name=p167 sig_type=std_logic lab=bp1a}
C {lab_pin.sym} -180 790 0 1 {name=p168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mp1cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=p169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=p170 sig_type=std_logic lab=bp1}
C {lab_pin.sym} -20 700 0 0 {name=p171 sig_type=std_logic lab=bp1b}
C {lab_pin.sym} 20 700 0 1 {name=p172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 790 0 0 {name=Mp1cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 760 0 1 {name=p173 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 20 820 0 1 {name=p174 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 790 0 0 {name=p175 sig_type=std_logic lab=bp1b}
C {lab_pin.sym} 20 790 0 1 {name=p176 sig_type=std_logic lab=vss}
T {minimum chain} 70 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 740 0 0 {name=Cp1[1:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 710 0 0 {name=p177 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 770 0 0 {name=p178 sig_type=std_logic lab=bp1}
T {2 units, one instance each} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 960 0 0 {name=Mp0ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 930 0 1 {name=p179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 990 0 1 {name=p180 sig_type=std_logic lab=bp0a}
C {lab_pin.sym} -420 960 0 0 {name=p181 sig_type=std_logic lab=dp0}
C {lab_pin.sym} -380 960 0 1 {name=p182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1050 0 0 {name=Mp0an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1020 0 1 {name=p183 sig_type=std_logic lab=bp0a}
C {lab_pin.sym} -380 1080 0 1 {name=p184 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 1050 0 0 {name=p185 sig_type=std_logic lab=dp0}
C {lab_pin.sym} -380 1050 0 1 {name=p186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 960 0 0 {name=Mp0bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 930 0 1 {name=p187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 990 0 1 {name=p188 sig_type=std_logic lab=bp0b}
C {lab_pin.sym} -220 960 0 0 {name=p189 sig_type=std_logic lab=bp0a}
C {lab_pin.sym} -180 960 0 1 {name=p190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1050 0 0 {name=Mp0bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1020 0 1 {name=p191 sig_type=std_logic lab=bp0b}
C {lab_pin.sym} -180 1080 0 1 {name=p192 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 1050 0 0 {name=p193 sig_type=std_logic lab=bp0a}
C {lab_pin.sym} -180 1050 0 1 {name=p194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Mp0cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=p195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=p196 sig_type=std_logic lab=bp0}
C {lab_pin.sym} -20 960 0 0 {name=p197 sig_type=std_logic lab=bp0b}
C {lab_pin.sym} 20 960 0 1 {name=p198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=Mp0cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=p199 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 20 1080 0 1 {name=p200 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1050 0 0 {name=p201 sig_type=std_logic lab=bp0b}
C {lab_pin.sym} 20 1050 0 1 {name=p202 sig_type=std_logic lab=vss}
T {minimum chain} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=Cp0 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=p203 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 1030 0 0 {name=p204 sig_type=std_logic lab=bp0}
T {1 unit, one instance each} 560 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1260 0 0 {name=Cpdummy model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1230 0 0 {name=p205 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 1290 0 0 {name=p206 sig_type=std_logic lab=vdd}
T {dummy unit, bottom plate stays at vdd} 560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1420 0 0 {name=Cpatt model=cap_cmim w=10.45u l=10.45u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1390 0 0 {name=p207 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 1450 0 0 {name=p208 sig_type=std_logic lab=vss}
T {attenuation with the edge units sets C_T near 307 units, counting the comparator and twice the coupling between the top plates} 560 1450 0 0 0.2 0.2 {}
T {N array} -400 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1800 0 0 {name=Mn6ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1770 0 1 {name=p209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 1830 0 1 {name=p210 sig_type=std_logic lab=bn6a}
C {lab_pin.sym} -420 1800 0 0 {name=p211 sig_type=std_logic lab=dn6}
C {lab_pin.sym} -380 1800 0 1 {name=p212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1890 0 0 {name=Mn6an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1860 0 1 {name=p213 sig_type=std_logic lab=bn6a}
C {lab_pin.sym} -380 1920 0 1 {name=p214 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 1890 0 0 {name=p215 sig_type=std_logic lab=dn6}
C {lab_pin.sym} -380 1890 0 1 {name=p216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1800 0 0 {name=Mn6bp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1770 0 1 {name=p217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1830 0 1 {name=p218 sig_type=std_logic lab=bn6b}
C {lab_pin.sym} -220 1800 0 0 {name=p219 sig_type=std_logic lab=bn6a}
C {lab_pin.sym} -180 1800 0 1 {name=p220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1890 0 0 {name=Mn6bn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1860 0 1 {name=p221 sig_type=std_logic lab=bn6b}
C {lab_pin.sym} -180 1920 0 1 {name=p222 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 1890 0 0 {name=p223 sig_type=std_logic lab=bn6a}
C {lab_pin.sym} -180 1890 0 1 {name=p224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mn6cp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=p225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=p226 sig_type=std_logic lab=bn6}
C {lab_pin.sym} -20 1800 0 0 {name=p227 sig_type=std_logic lab=bn6b}
C {lab_pin.sym} 20 1800 0 1 {name=p228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1890 0 0 {name=Mn6cn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1860 0 1 {name=p229 sig_type=std_logic lab=bn6}
C {lab_pin.sym} 20 1920 0 1 {name=p230 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1890 0 0 {name=p231 sig_type=std_logic lab=bn6b}
C {lab_pin.sym} 20 1890 0 1 {name=p232 sig_type=std_logic lab=vss}
T {64 units and about 70 fF of drawn wiring; last stage raised from 2/4 um when the array was drawn} 70 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1840 0 0 {name=Cn6[63:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1810 0 0 {name=p233 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 1870 0 0 {name=p234 sig_type=std_logic lab=bn6}
T {64 units, one instance each} 560 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2060 0 0 {name=Mn5ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2030 0 1 {name=p237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 2090 0 1 {name=p238 sig_type=std_logic lab=bn5a}
C {lab_pin.sym} -420 2060 0 0 {name=p239 sig_type=std_logic lab=dn5}
C {lab_pin.sym} -380 2060 0 1 {name=p240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2150 0 0 {name=Mn5an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2120 0 1 {name=p241 sig_type=std_logic lab=bn5a}
C {lab_pin.sym} -380 2180 0 1 {name=p242 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 2150 0 0 {name=p243 sig_type=std_logic lab=dn5}
C {lab_pin.sym} -380 2150 0 1 {name=p244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 2060 0 0 {name=Mn5bp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2030 0 1 {name=p245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2090 0 1 {name=p246 sig_type=std_logic lab=bn5b}
C {lab_pin.sym} -220 2060 0 0 {name=p247 sig_type=std_logic lab=bn5a}
C {lab_pin.sym} -180 2060 0 1 {name=p248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2150 0 0 {name=Mn5bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2120 0 1 {name=p249 sig_type=std_logic lab=bn5b}
C {lab_pin.sym} -180 2180 0 1 {name=p250 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 2150 0 0 {name=p251 sig_type=std_logic lab=bn5a}
C {lab_pin.sym} -180 2150 0 1 {name=p252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=Mn5cp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=p253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2090 0 1 {name=p254 sig_type=std_logic lab=bn5}
C {lab_pin.sym} -20 2060 0 0 {name=p255 sig_type=std_logic lab=bn5b}
C {lab_pin.sym} 20 2060 0 1 {name=p256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=Mn5cn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=p257 sig_type=std_logic lab=bn5}
C {lab_pin.sym} 20 2180 0 1 {name=p258 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2150 0 0 {name=p259 sig_type=std_logic lab=bn5b}
C {lab_pin.sym} 20 2150 0 1 {name=p260 sig_type=std_logic lab=vss}
T {half the load of the MSB driver} 70 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2100 0 0 {name=Cn5[31:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=p261 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 2130 0 0 {name=p262 sig_type=std_logic lab=bn5}
T {32 units, one instance each} 560 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2320 0 0 {name=Mn4ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2290 0 1 {name=p265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 2350 0 1 {name=p266 sig_type=std_logic lab=bn4a}
C {lab_pin.sym} -420 2320 0 0 {name=p267 sig_type=std_logic lab=dn4}
C {lab_pin.sym} -380 2320 0 1 {name=p268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2410 0 0 {name=Mn4an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2380 0 1 {name=p269 sig_type=std_logic lab=bn4a}
C {lab_pin.sym} -380 2440 0 1 {name=p270 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 2410 0 0 {name=p271 sig_type=std_logic lab=dn4}
C {lab_pin.sym} -380 2410 0 1 {name=p272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 2320 0 0 {name=Mn4bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2290 0 1 {name=p273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2350 0 1 {name=p274 sig_type=std_logic lab=bn4b}
C {lab_pin.sym} -220 2320 0 0 {name=p275 sig_type=std_logic lab=bn4a}
C {lab_pin.sym} -180 2320 0 1 {name=p276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2410 0 0 {name=Mn4bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2380 0 1 {name=p277 sig_type=std_logic lab=bn4b}
C {lab_pin.sym} -180 2440 0 1 {name=p278 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 2410 0 0 {name=p279 sig_type=std_logic lab=bn4a}
C {lab_pin.sym} -180 2410 0 1 {name=p280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2320 0 0 {name=Mn4cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 1 {name=p281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2350 0 1 {name=p282 sig_type=std_logic lab=bn4}
C {lab_pin.sym} -20 2320 0 0 {name=p283 sig_type=std_logic lab=bn4b}
C {lab_pin.sym} 20 2320 0 1 {name=p284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2410 0 0 {name=Mn4cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2380 0 1 {name=p285 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 20 2440 0 1 {name=p286 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2410 0 0 {name=p287 sig_type=std_logic lab=bn4b}
C {lab_pin.sym} 20 2410 0 1 {name=p288 sig_type=std_logic lab=vss}
T {quarter size} 70 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2360 0 0 {name=Cn4[15:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2330 0 0 {name=p289 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 2390 0 0 {name=p290 sig_type=std_logic lab=bn4}
T {16 units, one instance each} 560 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2580 0 0 {name=Mn3ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2550 0 1 {name=p291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 2610 0 1 {name=p292 sig_type=std_logic lab=bn3a}
C {lab_pin.sym} -420 2580 0 0 {name=p293 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -380 2580 0 1 {name=p294 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2670 0 0 {name=Mn3an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2640 0 1 {name=p295 sig_type=std_logic lab=bn3a}
C {lab_pin.sym} -380 2700 0 1 {name=p296 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 2670 0 0 {name=p297 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -380 2670 0 1 {name=p298 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 2580 0 0 {name=Mn3bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2550 0 1 {name=p299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2610 0 1 {name=p300 sig_type=std_logic lab=bn3b}
C {lab_pin.sym} -220 2580 0 0 {name=p301 sig_type=std_logic lab=bn3a}
C {lab_pin.sym} -180 2580 0 1 {name=p302 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2670 0 0 {name=Mn3bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2640 0 1 {name=p303 sig_type=std_logic lab=bn3b}
C {lab_pin.sym} -180 2700 0 1 {name=p304 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 2670 0 0 {name=p305 sig_type=std_logic lab=bn3a}
C {lab_pin.sym} -180 2670 0 1 {name=p306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=Mn3cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=p307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2610 0 1 {name=p308 sig_type=std_logic lab=bn3}
C {lab_pin.sym} -20 2580 0 0 {name=p309 sig_type=std_logic lab=bn3b}
C {lab_pin.sym} 20 2580 0 1 {name=p310 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2670 0 0 {name=Mn3cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2640 0 1 {name=p311 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 20 2700 0 1 {name=p312 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2670 0 0 {name=p313 sig_type=std_logic lab=bn3b}
C {lab_pin.sym} 20 2670 0 1 {name=p314 sig_type=std_logic lab=vss}
T {minimum chain} 70 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2620 0 0 {name=Cn3[7:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2590 0 0 {name=p315 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 2650 0 0 {name=p316 sig_type=std_logic lab=bn3}
T {8 units, one instance each} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2840 0 0 {name=Mn2ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2810 0 1 {name=p317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 2870 0 1 {name=p318 sig_type=std_logic lab=bn2a}
C {lab_pin.sym} -420 2840 0 0 {name=p319 sig_type=std_logic lab=dn2}
C {lab_pin.sym} -380 2840 0 1 {name=p320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2930 0 0 {name=Mn2an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2900 0 1 {name=p321 sig_type=std_logic lab=bn2a}
C {lab_pin.sym} -380 2960 0 1 {name=p322 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 2930 0 0 {name=p323 sig_type=std_logic lab=dn2}
C {lab_pin.sym} -380 2930 0 1 {name=p324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 2840 0 0 {name=Mn2bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2810 0 1 {name=p325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2870 0 1 {name=p326 sig_type=std_logic lab=bn2b}
C {lab_pin.sym} -220 2840 0 0 {name=p327 sig_type=std_logic lab=bn2a}
C {lab_pin.sym} -180 2840 0 1 {name=p328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2930 0 0 {name=Mn2bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2900 0 1 {name=p329 sig_type=std_logic lab=bn2b}
C {lab_pin.sym} -180 2960 0 1 {name=p330 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 2930 0 0 {name=p331 sig_type=std_logic lab=bn2a}
C {lab_pin.sym} -180 2930 0 1 {name=p332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2840 0 0 {name=Mn2cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=p333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2870 0 1 {name=p334 sig_type=std_logic lab=bn2}
C {lab_pin.sym} -20 2840 0 0 {name=p335 sig_type=std_logic lab=bn2b}
C {lab_pin.sym} 20 2840 0 1 {name=p336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2930 0 0 {name=Mn2cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2900 0 1 {name=p337 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 20 2960 0 1 {name=p338 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2930 0 0 {name=p339 sig_type=std_logic lab=bn2b}
C {lab_pin.sym} 20 2930 0 1 {name=p340 sig_type=std_logic lab=vss}
T {minimum chain} 70 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2880 0 0 {name=Cn2[3:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2850 0 0 {name=p341 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 2910 0 0 {name=p342 sig_type=std_logic lab=bn2}
T {4 units, one instance each} 560 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3100 0 0 {name=Mn1ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3070 0 1 {name=p343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 3130 0 1 {name=p344 sig_type=std_logic lab=bn1a}
C {lab_pin.sym} -420 3100 0 0 {name=p345 sig_type=std_logic lab=dn1}
C {lab_pin.sym} -380 3100 0 1 {name=p346 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3190 0 0 {name=Mn1an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3160 0 1 {name=p347 sig_type=std_logic lab=bn1a}
C {lab_pin.sym} -380 3220 0 1 {name=p348 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 3190 0 0 {name=p349 sig_type=std_logic lab=dn1}
C {lab_pin.sym} -380 3190 0 1 {name=p350 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 3100 0 0 {name=Mn1bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 3070 0 1 {name=p351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 3130 0 1 {name=p352 sig_type=std_logic lab=bn1b}
C {lab_pin.sym} -220 3100 0 0 {name=p353 sig_type=std_logic lab=bn1a}
C {lab_pin.sym} -180 3100 0 1 {name=p354 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 3190 0 0 {name=Mn1bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 3160 0 1 {name=p355 sig_type=std_logic lab=bn1b}
C {lab_pin.sym} -180 3220 0 1 {name=p356 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 3190 0 0 {name=p357 sig_type=std_logic lab=bn1a}
C {lab_pin.sym} -180 3190 0 1 {name=p358 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=Mn1cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=p359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3130 0 1 {name=p360 sig_type=std_logic lab=bn1}
C {lab_pin.sym} -20 3100 0 0 {name=p361 sig_type=std_logic lab=bn1b}
C {lab_pin.sym} 20 3100 0 1 {name=p362 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3190 0 0 {name=Mn1cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3160 0 1 {name=p363 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 20 3220 0 1 {name=p364 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3190 0 0 {name=p365 sig_type=std_logic lab=bn1b}
C {lab_pin.sym} 20 3190 0 1 {name=p366 sig_type=std_logic lab=vss}
T {minimum chain} 70 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3140 0 0 {name=Cn1[1:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 3110 0 0 {name=p367 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 3170 0 0 {name=p368 sig_type=std_logic lab=bn1}
T {2 units, one instance each} 560 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3360 0 0 {name=Mn0ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3330 0 1 {name=p369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 3390 0 1 {name=p370 sig_type=std_logic lab=bn0a}
C {lab_pin.sym} -420 3360 0 0 {name=p371 sig_type=std_logic lab=dn0}
C {lab_pin.sym} -380 3360 0 1 {name=p372 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3450 0 0 {name=Mn0an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3420 0 1 {name=p373 sig_type=std_logic lab=bn0a}
C {lab_pin.sym} -380 3480 0 1 {name=p374 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 3450 0 0 {name=p375 sig_type=std_logic lab=dn0}
C {lab_pin.sym} -380 3450 0 1 {name=p376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 3360 0 0 {name=Mn0bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 3330 0 1 {name=p377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 3390 0 1 {name=p378 sig_type=std_logic lab=bn0b}
C {lab_pin.sym} -220 3360 0 0 {name=p379 sig_type=std_logic lab=bn0a}
C {lab_pin.sym} -180 3360 0 1 {name=p380 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 3450 0 0 {name=Mn0bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 3420 0 1 {name=p381 sig_type=std_logic lab=bn0b}
C {lab_pin.sym} -180 3480 0 1 {name=p382 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 3450 0 0 {name=p383 sig_type=std_logic lab=bn0a}
C {lab_pin.sym} -180 3450 0 1 {name=p384 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3360 0 0 {name=Mn0cp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=p385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3390 0 1 {name=p386 sig_type=std_logic lab=bn0}
C {lab_pin.sym} -20 3360 0 0 {name=p387 sig_type=std_logic lab=bn0b}
C {lab_pin.sym} 20 3360 0 1 {name=p388 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3450 0 0 {name=Mn0cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3420 0 1 {name=p389 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 20 3480 0 1 {name=p390 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3450 0 0 {name=p391 sig_type=std_logic lab=bn0b}
C {lab_pin.sym} 20 3450 0 1 {name=p392 sig_type=std_logic lab=vss}
T {minimum chain} 70 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3400 0 0 {name=Cn0 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 3370 0 0 {name=p393 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 3430 0 0 {name=p394 sig_type=std_logic lab=bn0}
T {1 unit, one instance each} 560 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3660 0 0 {name=Cndummy model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 3630 0 0 {name=p395 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 3690 0 0 {name=p396 sig_type=std_logic lab=vdd}
T {dummy unit, bottom plate stays at vdd} 560 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3820 0 0 {name=Cnatt model=cap_cmim w=10.45u l=10.45u m=1 spiceprefix=X}
C {lab_pin.sym} 500 3790 0 0 {name=p397 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 3850 0 0 {name=p398 sig_type=std_logic lab=vss}
T {attenuation with the edge units sets C_T near 307 units, counting the comparator and twice the coupling between the top plates} 560 3850 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 1580 0 0 {name=Cpedge[33:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1550 0 0 {name=ppe1 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 1610 0 0 {name=ppe2 sig_type=std_logic lab=vss}
T {34 units at the rim of the drawn array, part of the attenuation} 560 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3980 0 0 {name=Cnedge[33:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 500 3950 0 0 {name=pne1 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 4010 0 0 {name=pne2 sig_type=std_logic lab=vss}
T {34 units at the rim of the drawn array, part of the attenuation} 560 4010 0 0 0.2 0.2 {}
