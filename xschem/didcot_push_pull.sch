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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MREF l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 420 -230 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 420 -200 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 420 -170 0 1 {name=l12 lab=DOWN}
T {2.5 uA, twice one input at balance} 440 -150 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MUPDIODE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l25 lab=UP}
C {lab_pin.sym} 20 -530 0 1 {name=l26 lab=VIN}
C {lab_pin.sym} 20 -500 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 20 -470 0 1 {name=l28 lab=UP}
T {short, keeps the mirror pole high} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MUP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l29 lab=UP}
C {lab_pin.sym} 220 -530 0 1 {name=l30 lab=VIN}
C {lab_pin.sym} 220 -500 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 220 -470 0 1 {name=l32 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MUP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l33 lab=UP}
C {lab_pin.sym} 420 -530 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 420 -500 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 420 -470 0 1 {name=l36 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MUP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l37 lab=UP}
C {lab_pin.sym} 620 -530 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 620 -500 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 620 -470 0 1 {name=l40 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MUP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l41 lab=UP}
C {lab_pin.sym} 820 -530 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 820 -500 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 820 -470 0 1 {name=l44 lab=OUT}
T {pull-up, k = 4; short, so ro sets the gain near 20 dB} 200 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MDOWNDIODE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l45 lab=DOWN}
C {lab_pin.sym} 20 470 0 1 {name=l46 lab=DOWN}
C {lab_pin.sym} 20 500 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l48 lab=VSS}
T {short, keeps the mirror pole high} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MDOWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l49 lab=DOWN}
C {lab_pin.sym} 220 470 0 1 {name=l50 lab=OUT}
C {lab_pin.sym} 220 500 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 530 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MDOWN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l53 lab=DOWN}
C {lab_pin.sym} 420 470 0 1 {name=l54 lab=OUT}
C {lab_pin.sym} 420 500 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 530 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MDOWN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l57 lab=DOWN}
C {lab_pin.sym} 620 470 0 1 {name=l58 lab=OUT}
C {lab_pin.sym} 620 500 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MDOWN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l61 lab=DOWN}
C {lab_pin.sym} 820 470 0 1 {name=l62 lab=OUT}
C {lab_pin.sym} 820 500 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 530 0 1 {name=l64 lab=VSS}
T {pull-down, k = 4} 200 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 1020 -230 0 1 {name=l66 lab=VIN}
C {lab_pin.sym} 1020 -200 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 1020 -170 0 1 {name=l68 lab=OUT}
T {holds the slave off while EN is low} 1040 -150 0 0 0.2 0.2 {}
