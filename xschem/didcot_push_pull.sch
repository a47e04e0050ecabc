v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -300 0 0 0 {name=p6 lab=EN}
C {ipin.sym} -300 40 0 0 {name=p7 lab=RANGE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MBIAS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=IBIAS}
T {1 uA diode} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MENABLE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 220 -170 0 1 {name=l8 lab=IBIAS}
T {only pulls a gate} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MREF1 l=2u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 420 -230 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 420 -200 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 420 -170 0 1 {name=l12 lab=DOWN}
T {3.8 uA in four units of 0.95 the diode; trims the ATPS trip for the wider mirrors} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSWITCH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=SOURCE}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=VSS}
T {wide, a few mV at 3 uA} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MINPUT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 220 170 0 1 {name=l18 lab=UP}
C {lab_pin.sym} 220 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l20 lab=SOURCE}
T {unit of the amplifier mirror} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MREPLICA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l21 lab=IN}
C {lab_pin.sym} 420 170 0 1 {name=l22 lab=DOWN}
C {lab_pin.sym} 420 200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l24 lab=SOURCE}
T {replica, subtracted from the reference} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MUPDIODE l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l25 lab=UP}
C {lab_pin.sym} 20 -530 0 1 {name=l26 lab=VIN}
C {lab_pin.sym} 20 -500 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 20 -470 0 1 {name=l28 lab=UP}
T {matches the pull-up length} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MUP1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l29 lab=UP}
C {lab_pin.sym} 220 -530 0 1 {name=l30 lab=VIN}
C {lab_pin.sym} 220 -500 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 220 -470 0 1 {name=l32 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MUP2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l33 lab=UP}
C {lab_pin.sym} 420 -530 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 420 -500 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 420 -470 0 1 {name=l36 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MUP3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l37 lab=UP}
C {lab_pin.sym} 620 -530 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 620 -500 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 620 -470 0 1 {name=l40 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MUP4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l41 lab=UP}
C {lab_pin.sym} 820 -530 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 820 -500 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 820 -470 0 1 {name=l44 lab=OUT}
T {pull-up, k = 4; 2 um for matching, 0.2 um sets the no-load gain} 200 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MDOWNDIODE l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l45 lab=DOWN}
C {lab_pin.sym} 20 470 0 1 {name=l46 lab=DOWN}
C {lab_pin.sym} 20 500 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l48 lab=VSS}
T {matches the pull-down length} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MDOWN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l49 lab=DOWN}
C {lab_pin.sym} 220 470 0 1 {name=l50 lab=OUT}
C {lab_pin.sym} 220 500 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 530 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MDOWN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l53 lab=DOWN}
C {lab_pin.sym} 420 470 0 1 {name=l54 lab=OUT}
C {lab_pin.sym} 420 500 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 530 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MDOWN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l57 lab=DOWN}
C {lab_pin.sym} 620 470 0 1 {name=l58 lab=OUT}
C {lab_pin.sym} 620 500 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MDOWN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l61 lab=DOWN}
C {lab_pin.sym} 820 470 0 1 {name=l62 lab=OUT}
C {lab_pin.sym} 820 500 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 530 0 1 {name=l64 lab=VSS}
T {pull-down, k = 4; 1 um by 0.3 um for matching, as its mismatch moves the ATPS trip at no load} 200 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 1020 -230 0 1 {name=l66 lab=VIN}
C {lab_pin.sym} 1020 -200 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 1020 -170 0 1 {name=l68 lab=OUT}
T {holds the slave off while EN is low} 1040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MBREF l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l69 lab=IBIAS}
C {lab_pin.sym} 20 770 0 1 {name=l70 lab=VIN}
C {lab_pin.sym} 20 800 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 20 830 0 1 {name=l72 lab=BOOST}
T {1 uA boost threshold} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MBIN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l73 lab=IN}
C {lab_pin.sym} 220 770 0 1 {name=l74 lab=BOOST}
C {lab_pin.sym} 220 800 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 830 0 1 {name=l76 lab=SOURCE}
T {matches the input} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MBDIODE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l77 lab=BOOST}
C {lab_pin.sym} 420 770 0 1 {name=l78 lab=BOOST}
C {lab_pin.sym} 420 800 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 830 0 1 {name=l80 lab=VSS}
T {takes the threshold less the input} 440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MBOUT1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l83 lab=BOOST}
C {lab_pin.sym} 20 1070 0 1 {name=l84 lab=OUT}
C {lab_pin.sym} 20 1100 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1130 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MBOUT2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l87 lab=BOOST}
C {lab_pin.sym} 220 1070 0 1 {name=l88 lab=OUT}
C {lab_pin.sym} 220 1100 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 220 1130 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MBOUT3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l91 lab=BOOST}
C {lab_pin.sym} 420 1070 0 1 {name=l92 lab=OUT}
C {lab_pin.sym} 420 1100 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 420 1130 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MBOUT4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l95 lab=BOOST}
C {lab_pin.sym} 620 1070 0 1 {name=l96 lab=OUT}
C {lab_pin.sym} 620 1100 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 620 1130 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MBOUT5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=l99 lab=BOOST}
C {lab_pin.sym} 820 1070 0 1 {name=l100 lab=OUT}
C {lab_pin.sym} 820 1100 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 820 1130 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MBOUT6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1100 0 0 {name=l103 lab=BOOST}
C {lab_pin.sym} 1020 1070 0 1 {name=l104 lab=OUT}
C {lab_pin.sym} 1020 1100 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1020 1130 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MBOUT7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l107 lab=BOOST}
C {lab_pin.sym} 1220 1070 0 1 {name=l108 lab=OUT}
C {lab_pin.sym} 1220 1100 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 1130 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MBOUT8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1100 0 0 {name=l111 lab=BOOST}
C {lab_pin.sym} 1420 1070 0 1 {name=l112 lab=OUT}
C {lab_pin.sym} 1420 1100 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1420 1130 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MBOUT9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=l115 lab=BOOST}
C {lab_pin.sym} 1620 1070 0 1 {name=l116 lab=OUT}
C {lab_pin.sym} 1620 1100 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1620 1130 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MBOUT10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l119 lab=BOOST}
C {lab_pin.sym} 1820 1070 0 1 {name=l120 lab=OUT}
C {lab_pin.sym} 1820 1100 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1820 1130 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MBOUT11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=l123 lab=BOOST}
C {lab_pin.sym} 2020 1070 0 1 {name=l124 lab=OUT}
C {lab_pin.sym} 2020 1100 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2020 1130 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=MBOUT12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1100 0 0 {name=l127 lab=BOOST}
C {lab_pin.sym} 2220 1070 0 1 {name=l128 lab=OUT}
C {lab_pin.sym} 2220 1100 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2220 1130 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MBOUT13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1100 0 0 {name=l131 lab=BOOST}
C {lab_pin.sym} 2420 1070 0 1 {name=l132 lab=OUT}
C {lab_pin.sym} 2420 1100 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2420 1130 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=MBOUT14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1100 0 0 {name=l135 lab=BOOST}
C {lab_pin.sym} 2620 1070 0 1 {name=l136 lab=OUT}
C {lab_pin.sym} 2620 1100 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2620 1130 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=MBOUT15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1100 0 0 {name=l139 lab=BOOST}
C {lab_pin.sym} 2820 1070 0 1 {name=l140 lab=OUT}
C {lab_pin.sym} 2820 1100 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2820 1130 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=MBOUT16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1100 0 0 {name=l143 lab=BOOST}
C {lab_pin.sym} 3020 1070 0 1 {name=l144 lab=OUT}
C {lab_pin.sym} 3020 1100 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3020 1130 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1100 0 0 {name=MBOUT17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1100 0 0 {name=l147 lab=BOOST}
C {lab_pin.sym} 3220 1070 0 1 {name=l148 lab=OUT}
C {lab_pin.sym} 3220 1100 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 3220 1130 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1100 0 0 {name=MBOUT18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1100 0 0 {name=l151 lab=BOOST}
C {lab_pin.sym} 3420 1070 0 1 {name=l152 lab=OUT}
C {lab_pin.sym} 3420 1100 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 3420 1130 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1100 0 0 {name=MBOUT19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1100 0 0 {name=l155 lab=BOOST}
C {lab_pin.sym} 3620 1070 0 1 {name=l156 lab=OUT}
C {lab_pin.sym} 3620 1100 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 3620 1130 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1100 0 0 {name=MBOUT20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 1100 0 0 {name=l159 lab=BOOST}
C {lab_pin.sym} 3820 1070 0 1 {name=l160 lab=OUT}
C {lab_pin.sym} 3820 1100 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 3820 1130 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1100 0 0 {name=MBOUT21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1100 0 0 {name=l163 lab=BOOST}
C {lab_pin.sym} 4020 1070 0 1 {name=l164 lab=OUT}
C {lab_pin.sym} 4020 1100 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 4020 1130 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1100 0 0 {name=MBOUT22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1100 0 0 {name=l167 lab=BOOST}
C {lab_pin.sym} 4220 1070 0 1 {name=l168 lab=OUT}
C {lab_pin.sym} 4220 1100 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 4220 1130 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1100 0 0 {name=MBOUT23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 1100 0 0 {name=l171 lab=BOOST}
C {lab_pin.sym} 4420 1070 0 1 {name=l172 lab=OUT}
C {lab_pin.sym} 4420 1100 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 4420 1130 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1100 0 0 {name=MBOUT24 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 1100 0 0 {name=l175 lab=BOOST}
C {lab_pin.sym} 4620 1070 0 1 {name=l176 lab=OUT}
C {lab_pin.sym} 4620 1100 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 4620 1130 0 1 {name=l178 lab=VSS}
T {boost pull-down, 48 times in 24, conducts above about 1.2 mA} 0 1160 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CBOOST model=cap_cmim w=22.2u l=22.2u m=4 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l179 lab=BOOST}
C {lab_pin.sym} 600 830 0 0 {name=l180 lab=PLATE}
T {3 pF keeps the boost out of the loop band at RANGE=0; four units, as a MIM plate is at most 30 um} 630 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MPLATE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l181 lab=ECONOMY}
C {lab_pin.sym} 820 770 0 1 {name=l182 lab=PLATE}
C {lab_pin.sym} 820 800 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 820 830 0 1 {name=l184 lab=VSS}
T {grounds the boost capacitor at RANGE=0 only; floats it at RANGE=1 so steps stay fast} 840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MECONP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l185 lab=RANGE}
C {lab_pin.sym} 1220 770 0 1 {name=l186 lab=VIN}
C {lab_pin.sym} 1220 800 0 1 {name=l187 lab=VIN}
C {lab_pin.sym} 1220 830 0 1 {name=l188 lab=ECONOMY}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MECONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l189 lab=RANGE}
C {lab_pin.sym} 1420 770 0 1 {name=l190 lab=ECONOMY}
C {lab_pin.sym} 1420 800 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1420 830 0 1 {name=l192 lab=VSS}
T {inverter, ECONOMY} 1200 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MDISABLEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l193 lab=EN}
C {lab_pin.sym} 1220 970 0 1 {name=l194 lab=VIN}
C {lab_pin.sym} 1220 1000 0 1 {name=l195 lab=VIN}
C {lab_pin.sym} 1220 1030 0 1 {name=l196 lab=DISABLE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MDISABLEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1000 0 0 {name=l197 lab=EN}
C {lab_pin.sym} 1420 970 0 1 {name=l198 lab=DISABLE}
C {lab_pin.sym} 1420 1000 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1420 1030 0 1 {name=l200 lab=VSS}
T {inverter, DISABLE} 1200 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MSOURCEOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l201 lab=DISABLE}
C {lab_pin.sym} 1620 970 0 1 {name=l202 lab=SOURCE}
C {lab_pin.sym} 1620 1000 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1620 1030 0 1 {name=l204 lab=VSS}
T {grounds the input sources while EN is low; floating, they let the UP diode charge BOOST and turn the slave on} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MREF2 l=2u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l404 lab=IBIAS}
C {lab_pin.sym} 2220 -230 0 1 {name=l405 lab=VIN}
C {lab_pin.sym} 2220 -200 0 1 {name=l406 lab=VIN}
C {lab_pin.sym} 2220 -170 0 1 {name=l407 lab=DOWN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MREF3 l=2u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l408 lab=IBIAS}
C {lab_pin.sym} 2420 -230 0 1 {name=l409 lab=VIN}
C {lab_pin.sym} 2420 -200 0 1 {name=l410 lab=VIN}
C {lab_pin.sym} 2420 -170 0 1 {name=l411 lab=DOWN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MREF4 l=2u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -200 0 0 {name=l412 lab=IBIAS}
C {lab_pin.sym} 2620 -230 0 1 {name=l413 lab=VIN}
C {lab_pin.sym} 2620 -200 0 1 {name=l414 lab=VIN}
C {lab_pin.sym} 2620 -170 0 1 {name=l415 lab=DOWN}
