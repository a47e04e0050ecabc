v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -280 0 0 {name=p4 lab=IBIAS_EA}
C {opin.sym} -400 -240 0 0 {name=p5 lab=IBIAS_PP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=IBIAS_ATPS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VIN}
T {w/l of 0.5 keeps vsg low at 1.15 v} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VIN}
T {matched copy of mp2} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {unit device, strong inversion for matching} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2A l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=rtop}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {one of four units, k = 4} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2B l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=rtop}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
T {one of four units, k = 4} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2C l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=rtop}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
T {one of four units, k = 4} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2D l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=rtop}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VSS}
T {one of four units, k = 4} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=0.5u l=288u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=rtop}
C {lab_pin.sym} 1800 30 0 0 {name=l30 lab=VSS}
T {148 kohm sets 1 ua at tt} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MEA l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l31 lab=IBIAS_EA}
C {lab_pin.sym} 280 300 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 320 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l34 lab=VSS}
T {unit copy of mn1, 1 ua sink} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MPP l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l35 lab=IBIAS_PP}
C {lab_pin.sym} 580 300 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 620 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l38 lab=VSS}
T {unit copy of mn1, 1 ua sink} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MATPS l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l39 lab=IBIAS_ATPS}
C {lab_pin.sym} 880 300 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 920 330 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l42 lab=VSS}
T {unit copy of mn1, 1 ua sink} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MENP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 580 -300 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 620 -270 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 620 -300 0 1 {name=l46 lab=VIN}
T {small switch, carries leakage only} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MENN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=nbias}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=en_n}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l50 lab=VSS}
T {long off switch, low leakage on nbias} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MINVP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l51 lab=VIN}
C {lab_pin.sym} 880 -300 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 920 -270 0 1 {name=l53 lab=en_n}
C {lab_pin.sym} 920 -300 0 1 {name=l54 lab=VIN}
T {static inverter, minimum width} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MINVN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l55 lab=en_n}
C {lab_pin.sym} 1480 300 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 1520 330 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l58 lab=VSS}
T {long to cut off-state leakage} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MSUE l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 1180 -300 0 0 {name=l60 lab=en_n}
C {lab_pin.sym} 1220 -270 0 1 {name=l61 lab=pullup}
C {lab_pin.sym} 1220 -300 0 1 {name=l62 lab=VIN}
T {small, only gates the pull-up} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MSUP l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l63 lab=pullup}
C {lab_pin.sym} 1480 -300 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 1520 -270 0 1 {name=l65 lab=startup}
C {lab_pin.sym} 1520 -300 0 1 {name=l66 lab=VIN}
T {long weak pull-up, throttled by nbias} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSUS l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=startup}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l70 lab=VSS}
T {unit sink outruns the pull-up} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MSUC l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l71 lab=startup}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=en_n}
C {lab_pin.sym} 320 630 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l74 lab=VSS}
T {small clamp, holds startup low when off} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MSUI l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l75 lab=pbias}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=startup}
C {lab_pin.sym} 620 630 0 1 {name=l77 lab=nbias}
C {lab_pin.sym} 620 600 0 1 {name=l78 lab=VSS}
T {kick device, long for low leakage} 540 650 0 0 0.2 0.2 {}
