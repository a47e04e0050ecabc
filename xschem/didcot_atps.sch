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
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=ON}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 220 -170 0 1 {name=l8 lab=IBIAS}
T {only pulls a gate} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MTHRESHOLD l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 420 -230 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 420 -200 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 420 -170 0 1 {name=l12 lab=COMPARE}
T {I0 = 7 uA, 1.75 uA for each input} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MKEEP l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 620 -230 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} 620 -200 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 620 -170 0 1 {name=l16 lab=OUT}
T {20 uA outruns pull-down leakage at ff, 85 C} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MDIODE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 820 -230 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 820 -200 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 820 -170 0 1 {name=l20 lab=OUT}
T {one of eight, master mirrors them 100 times} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l21 lab=ON}
C {lab_pin.sym} 1020 -230 0 1 {name=l22 lab=VIN}
C {lab_pin.sym} 1020 -200 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 1020 -170 0 1 {name=l24 lab=OUT}
T {master off at RANGE or EN low} 1040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSWITCH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=ON}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=SOURCE}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=VSS}
T {wide, a few mV at 7 uA} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MINPUT1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l29 lab=IN}
C {lab_pin.sym} 220 170 0 1 {name=l30 lab=COMPARE}
C {lab_pin.sym} 220 200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l32 lab=SOURCE}
T {one of five, each a push-pull input unit} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MDOWNDIODE l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=COMPARE}
C {lab_pin.sym} 420 170 0 1 {name=l34 lab=COMPARE}
C {lab_pin.sym} 420 200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l36 lab=VSS}
T {takes I0 less the inputs; 1 um against leakage} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MDOWN1 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l37 lab=COMPARE}
C {lab_pin.sym} 620 170 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 620 200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDOWN2 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l41 lab=COMPARE}
C {lab_pin.sym} 820 170 0 1 {name=l42 lab=OUT}
C {lab_pin.sym} 820 200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MDOWN3 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l45 lab=COMPARE}
C {lab_pin.sym} 1020 170 0 1 {name=l46 lab=OUT}
C {lab_pin.sym} 1020 200 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MDOWN4 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l49 lab=COMPARE}
C {lab_pin.sym} 1220 170 0 1 {name=l50 lab=OUT}
C {lab_pin.sym} 1220 200 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l52 lab=VSS}
T {pull-down, 60 times in eight, 1 um long so it does not leak with COMPARE at 0.1 V} 600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MCLAMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l53 lab=OFF}
C {lab_pin.sym} 1420 170 0 1 {name=l54 lab=COMPARE}
C {lab_pin.sym} 1420 200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 230 0 1 {name=l56 lab=VSS}
T {pull-down off while disabled} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MNANDP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 20 -630 0 1 {name=l58 lab=VIN}
C {lab_pin.sym} 20 -600 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 20 -570 0 1 {name=l60 lab=OFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MNANDP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l61 lab=RANGE}
C {lab_pin.sym} 220 -630 0 1 {name=l62 lab=VIN}
C {lab_pin.sym} 220 -600 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 220 -570 0 1 {name=l64 lab=NAND_MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MNANDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 420 -630 0 1 {name=l66 lab=OFF}
C {lab_pin.sym} 420 -600 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 420 -570 0 1 {name=l68 lab=STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MNANDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l69 lab=RANGE}
C {lab_pin.sym} 620 -630 0 1 {name=l70 lab=STACK}
C {lab_pin.sym} 620 -600 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 -570 0 1 {name=l72 lab=VSS}
T {OFF = not (EN and (RANGE or not DONE)), static levels} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MINVP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l73 lab=OFF}
C {lab_pin.sym} 820 -630 0 1 {name=l74 lab=VIN}
C {lab_pin.sym} 820 -600 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 820 -570 0 1 {name=l76 lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l77 lab=OFF}
C {lab_pin.sym} 1020 -630 0 1 {name=l78 lab=ON}
C {lab_pin.sym} 1020 -600 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 -570 0 1 {name=l80 lab=VSS}
T {inverter, ON} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MDIODE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 20 -410 0 1 {name=l82 lab=VIN}
C {lab_pin.sym} 20 -380 0 1 {name=l83 lab=VIN}
C {lab_pin.sym} 20 -350 0 1 {name=l84 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=MDIODE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -380 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 220 -410 0 1 {name=l86 lab=VIN}
C {lab_pin.sym} 220 -380 0 1 {name=l87 lab=VIN}
C {lab_pin.sym} 220 -350 0 1 {name=l88 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MDIODE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l89 lab=OUT}
C {lab_pin.sym} 420 -410 0 1 {name=l90 lab=VIN}
C {lab_pin.sym} 420 -380 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 420 -350 0 1 {name=l92 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 0 {name=MDIODE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -380 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 620 -410 0 1 {name=l94 lab=VIN}
C {lab_pin.sym} 620 -380 0 1 {name=l95 lab=VIN}
C {lab_pin.sym} 620 -350 0 1 {name=l96 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=MDIODE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 820 -410 0 1 {name=l98 lab=VIN}
C {lab_pin.sym} 820 -380 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 820 -350 0 1 {name=l100 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MDIODE7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l101 lab=OUT}
C {lab_pin.sym} 1020 -410 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 1020 -380 0 1 {name=l103 lab=VIN}
C {lab_pin.sym} 1020 -350 0 1 {name=l104 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -380 0 0 {name=MDIODE8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -380 0 0 {name=l105 lab=OUT}
C {lab_pin.sym} 1220 -410 0 1 {name=l106 lab=VIN}
C {lab_pin.sym} 1220 -380 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 1220 -350 0 1 {name=l108 lab=OUT}
T {mirror input, eight units against 480 um} 0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MINPUT2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l109 lab=IN}
C {lab_pin.sym} 20 570 0 1 {name=l110 lab=COMPARE}
C {lab_pin.sym} 20 600 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l112 lab=SOURCE}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MINPUT3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l113 lab=IN}
C {lab_pin.sym} 220 570 0 1 {name=l114 lab=COMPARE}
C {lab_pin.sym} 220 600 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 220 630 0 1 {name=l116 lab=SOURCE}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MINPUT4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l117 lab=IN}
C {lab_pin.sym} 420 570 0 1 {name=l118 lab=COMPARE}
C {lab_pin.sym} 420 600 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 420 630 0 1 {name=l120 lab=SOURCE}
T {inputs, four units compared with I0, so COMPARE idles near 0.1 V} 0 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MDOWN5 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l125 lab=COMPARE}
C {lab_pin.sym} 620 370 0 1 {name=l126 lab=OUT}
C {lab_pin.sym} 620 400 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MDOWN6 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l129 lab=COMPARE}
C {lab_pin.sym} 820 370 0 1 {name=l130 lab=OUT}
C {lab_pin.sym} 820 400 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 820 430 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MDOWN7 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l133 lab=COMPARE}
C {lab_pin.sym} 1020 370 0 1 {name=l134 lab=OUT}
C {lab_pin.sym} 1020 400 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 430 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MDOWN8 l=1u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l137 lab=COMPARE}
C {lab_pin.sym} 1220 370 0 1 {name=l138 lab=OUT}
C {lab_pin.sym} 1220 400 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 430 0 1 {name=l140 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MCAP1 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l141 lab=COMPARE}
C {lab_pin.sym} 820 770 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 820 830 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MCAP2 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l145 lab=COMPARE}
C {lab_pin.sym} 1020 770 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1020 830 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MCAP3 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l149 lab=COMPARE}
C {lab_pin.sym} 1220 770 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 830 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MCAP4 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l153 lab=COMPARE}
C {lab_pin.sym} 1420 770 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1420 830 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MCAP5 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l157 lab=COMPARE}
C {lab_pin.sym} 1620 770 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1620 830 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MCAP6 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l161 lab=COMPARE}
C {lab_pin.sym} 1820 770 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1820 830 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=MCAP7 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 950 0 0 {name=l165 lab=COMPARE}
C {lab_pin.sym} 820 920 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 820 950 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 820 980 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 950 0 0 {name=MCAP8 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 950 0 0 {name=l169 lab=COMPARE}
C {lab_pin.sym} 1020 920 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1020 950 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1020 980 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 950 0 0 {name=MCAP9 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 950 0 0 {name=l173 lab=COMPARE}
C {lab_pin.sym} 1220 920 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1220 950 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 980 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MCAP10 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 950 0 0 {name=l177 lab=COMPARE}
C {lab_pin.sym} 1420 920 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1420 950 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1420 980 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 950 0 0 {name=MCAP11 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 950 0 0 {name=l181 lab=COMPARE}
C {lab_pin.sym} 1620 920 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1620 950 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 980 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 950 0 0 {name=MCAP12 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 950 0 0 {name=l185 lab=COMPARE}
C {lab_pin.sym} 1820 920 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1820 950 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1820 980 0 1 {name=l188 lab=VSS}
T {gate capacitors on COMPARE, small in depletion so a step is fast, large above threshold so the master path is slow} 800 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MNANDP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l1000 lab=DONE_B}
C {lab_pin.sym} 1220 -630 0 1 {name=l1001 lab=NAND_MID}
C {lab_pin.sym} 1220 -600 0 1 {name=l1002 lab=VIN}
C {lab_pin.sym} 1220 -570 0 1 {name=l1003 lab=OFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MNANDN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l1004 lab=DONE_B}
C {lab_pin.sym} 1420 -630 0 1 {name=l1005 lab=STACK}
C {lab_pin.sym} 1420 -600 0 1 {name=l1006 lab=VSS}
C {lab_pin.sym} 1420 -570 0 1 {name=l1007 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MRAMPUP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -1000 0 0 {name=l1008 lab=IBIAS}
C {lab_pin.sym} 20 -1030 0 1 {name=l1009 lab=VIN}
C {lab_pin.sym} 20 -1000 0 1 {name=l1010 lab=VIN}
C {lab_pin.sym} 20 -970 0 1 {name=l1011 lab=UP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1000 0 0 {name=MUPSWITCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1000 0 0 {name=l1012 lab=RANGE}
C {lab_pin.sym} 220 -1030 0 1 {name=l1013 lab=UP}
C {lab_pin.sym} 220 -1000 0 1 {name=l1014 lab=VIN}
C {lab_pin.sym} 220 -970 0 1 {name=l1015 lab=RAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1000 0 0 {name=MRAMPDIODE l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -1000 0 0 {name=l1016 lab=RAMP}
C {lab_pin.sym} 420 -1030 0 1 {name=l1017 lab=RAMP}
C {lab_pin.sym} 420 -1000 0 1 {name=l1018 lab=VSS}
C {lab_pin.sym} 420 -970 0 1 {name=l1019 lab=DIODE_SOURCE}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1000 0 0 {name=MDIODEON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1000 0 0 {name=l1020 lab=ON}
C {lab_pin.sym} 620 -1030 0 1 {name=l1021 lab=DIODE_SOURCE}
C {lab_pin.sym} 620 -1000 0 1 {name=l1022 lab=VSS}
C {lab_pin.sym} 620 -970 0 1 {name=l1023 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1000 0 0 {name=MDIODERANGE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1000 0 0 {name=l1024 lab=RANGE}
C {lab_pin.sym} 820 -1030 0 1 {name=l1025 lab=DIODE_SOURCE}
C {lab_pin.sym} 820 -1000 0 1 {name=l1026 lab=VSS}
C {lab_pin.sym} 820 -970 0 1 {name=l1027 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1000 0 0 {name=MSINK l=16u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1000 0 0 {name=l1028 lab=RAMP}
C {lab_pin.sym} 1020 -1030 0 1 {name=l1029 lab=COMPARE}
C {lab_pin.sym} 1020 -1000 0 1 {name=l1030 lab=VSS}
C {lab_pin.sym} 1020 -970 0 1 {name=l1031 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=MRAMPCAP l=20u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -1000 0 0 {name=l1032 lab=RAMP}
C {lab_pin.sym} 1220 -1030 0 1 {name=l1033 lab=VSS}
C {lab_pin.sym} 1220 -1000 0 1 {name=l1034 lab=VSS}
C {lab_pin.sym} 1220 -970 0 1 {name=l1035 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1000 0 0 {name=MDETECT l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -1000 0 0 {name=l1036 lab=RAMP}
C {lab_pin.sym} 1420 -1030 0 1 {name=l1037 lab=DONE_B}
C {lab_pin.sym} 1420 -1000 0 1 {name=l1038 lab=VSS}
C {lab_pin.sym} 1420 -970 0 1 {name=l1039 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MDETECTUP l=2u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -1000 0 0 {name=l1040 lab=IBIAS}
C {lab_pin.sym} 1620 -1030 0 1 {name=l1041 lab=VIN}
C {lab_pin.sym} 1620 -1000 0 1 {name=l1042 lab=VIN}
C {lab_pin.sym} 1620 -970 0 1 {name=l1043 lab=DONE_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1300 0 0 {name=MHOLD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -1300 0 0 {name=l1044 lab=ON}
C {lab_pin.sym} 20 -1330 0 1 {name=l1045 lab=VIN}
C {lab_pin.sym} 20 -1300 0 1 {name=l1046 lab=VIN}
C {lab_pin.sym} 20 -1270 0 1 {name=l1047 lab=HOLD_MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1300 0 0 {name=MHOLD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1300 0 0 {name=l1048 lab=RANGE}
C {lab_pin.sym} 220 -1330 0 1 {name=l1049 lab=HOLD_MID}
C {lab_pin.sym} 220 -1300 0 1 {name=l1050 lab=VIN}
C {lab_pin.sym} 220 -1270 0 1 {name=l1051 lab=RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1300 0 0 {name=MFALLREF l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1300 0 0 {name=l1052 lab=IBIAS}
C {lab_pin.sym} 420 -1330 0 1 {name=l1053 lab=VIN}
C {lab_pin.sym} 420 -1300 0 1 {name=l1054 lab=VIN}
C {lab_pin.sym} 420 -1270 0 1 {name=l1055 lab=FALL_BIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1300 0 0 {name=MFALLDIODE l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1300 0 0 {name=l1056 lab=FALL_BIAS}
C {lab_pin.sym} 620 -1330 0 1 {name=l1057 lab=FALL_BIAS}
C {lab_pin.sym} 620 -1300 0 1 {name=l1058 lab=VSS}
C {lab_pin.sym} 620 -1270 0 1 {name=l1059 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1300 0 0 {name=MFALL l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1300 0 0 {name=l1060 lab=FALL_BIAS}
C {lab_pin.sym} 820 -1330 0 1 {name=l1061 lab=FALL}
C {lab_pin.sym} 820 -1300 0 1 {name=l1062 lab=VSS}
C {lab_pin.sym} 820 -1270 0 1 {name=l1063 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1300 0 0 {name=MFALLSWITCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1300 0 0 {name=l1064 lab=RANGE}
C {lab_pin.sym} 1020 -1330 0 1 {name=l1065 lab=RAMP}
C {lab_pin.sym} 1020 -1300 0 1 {name=l1066 lab=VSS}
C {lab_pin.sym} 1020 -1270 0 1 {name=l1067 lab=STOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1300 0 0 {name=MSTOP l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -1300 0 0 {name=l2000 lab=STOP}
C {lab_pin.sym} 1220 -1330 0 1 {name=l2001 lab=STOP}
C {lab_pin.sym} 1220 -1300 0 1 {name=l2002 lab=VSS}
C {lab_pin.sym} 1220 -1270 0 1 {name=l2003 lab=FALL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1300 0 0 {name=MTRICKLE l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1300 0 0 {name=l2004 lab=IBIAS}
C {lab_pin.sym} 1420 -1330 0 1 {name=l2005 lab=VIN}
C {lab_pin.sym} 1420 -1300 0 1 {name=l2006 lab=VIN}
C {lab_pin.sym} 1420 -1270 0 1 {name=l2007 lab=RAMP}
T {minimum, as the rest of the gate; an unfinished ramp keeps the ATPS on} 1240 -550 0 0 0.2 0.2 {}
T {minimum} 1440 -550 0 0 0.2 0.2 {}
T {the 1 uA diode copied, charges RAMP after RANGE falls} 40 -950 0 0 0.2 0.2 {}
T {minimum switch} 240 -950 0 0 0.2 0.2 {}
T {twice the bias unit's current density at its length, so the sink spreads over a wide span of RAMP} 440 -950 0 0 0.2 0.2 {}
T {1 um, a few mV at 1 uA} 640 -950 0 0 0.2 0.2 {}
T {keeps the diode on RAMP while EN is low at RANGE=1} 840 -950 0 0 0.2 0.2 {}
T {7.5 ramp diodes: 7.5 uA against I0 of 7 uA, so the last of the master goes slowly} 1040 -950 0 0 0.2 0.2 {}
T {with the sink and diodes about 8 pF, the sink crosses I0 near 3 us after RANGE falls} 1240 -950 0 0 0.2 0.2 {}
T {one ramp diode, so the trip is a fraction of the diode current} 1440 -950 0 0 0.2 0.2 {}
T {0.95 uA: DONE once the diode carries 0.95 of its 1 uA, the sink then above I0} 1640 -950 0 0 0.2 0.2 {}
T {minimum; RAMP at VIN once the ATPS is off in economy} 40 -1250 0 0 0.2 0.2 {}
T {minimum} 240 -1250 0 0 0.2 0.2 {}
T {0.5 uA; 1 uA brought the master back too abruptly and 0.25 uA too late at slow, -20 C} 440 -1250 0 0 0.2 0.2 {}
T {bias unit density} 640 -1250 0 0 0.2 0.2 {}
T {discharges RAMP after RANGE rises} 840 -1250 0 0 0.2 0.2 {}
T {minimum switch} 1040 -1250 0 0 0.2 0.2 {}
T {near the sink in size, so the sink copies the trickle, about 50 nA, at RANGE=1} 1240 -1250 0 0 0.2 0.2 {}
T {about 50 nA holds RAMP just below the sink threshold, so the ramp starts as RANGE falls} 1440 -1250 0 0 0.2 0.2 {}
