v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=l1 lab=VIN}
C {iopin.sym} -300 -160 0 0 {name=l2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=l3 lab=SLAVE_OUT}
C {iopin.sym} -300 -100 0 0 {name=l3b lab=MASTER_OUT}
C {ipin.sym} -300 -80 0 0 {name=l4 lab=SENSE}
C {opin.sym} -300 -40 0 0 {name=l5 lab=FB}
C {ipin.sym} -300 0 0 0 {name=l6 lab=GATE_SLAVE}
C {ipin.sym} -300 40 0 0 {name=l7 lab=GATE_MASTER}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSLAVE l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=GATE_SLAVE}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=SLAVE_OUT}
T {2.4 mA at 250 mV dropout, ss} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MMASTER1 l=0.13u w=120u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l12 lab=GATE_MASTER}
C {lab_pin.sym} 340 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 340 0 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} 340 30 0 1 {name=l15 lab=MASTER_OUT}
T {quarter of master, 24 mA with slave} 260 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MMASTER2 l=0.13u w=120u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l16 lab=GATE_MASTER}
C {lab_pin.sym} 640 -30 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 640 0 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 640 30 0 1 {name=l19 lab=MASTER_OUT}
T {quarter of master, 24 mA with slave} 560 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MMASTER3 l=0.13u w=120u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=GATE_MASTER}
C {lab_pin.sym} 940 -30 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 940 0 0 1 {name=l22 lab=VIN}
C {lab_pin.sym} 940 30 0 1 {name=l23 lab=MASTER_OUT}
T {quarter of master, 24 mA with slave} 860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=MMASTER4 l=0.13u w=120u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 0 0 0 {name=l24 lab=GATE_MASTER}
C {lab_pin.sym} 1240 -30 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1240 0 0 1 {name=l26 lab=VIN}
C {lab_pin.sym} 1240 30 0 1 {name=l27 lab=MASTER_OUT}
T {quarter of master, 24 mA with slave} 1160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=R1 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -120 0 0 {name=R2 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -40 0 0 {name=R3 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 40 0 0 {name=R4 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -230 0 0 {name=l28 lab=SENSE}
N 1600 -170 1600 -150 {}
N 1600 -90 1600 -70 {}
N 1600 -10 1600 10 {}
C {lab_pin.sym} 1600 70 0 0 {name=l29 lab=FB}
N 1600 70 1600 130 {}
C {sg13g2_pr/rppd.sym} 1600 160 0 0 {name=R5 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 240 0 0 {name=R6 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=R7 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R8 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 480 0 0 {name=R9 w=1u l=42.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of nine, 100 kOhm in all} 1630 470 0 0 0.2 0.2 {}
N 1600 190 1600 210 {}
N 1600 270 1600 290 {}
N 1600 350 1600 370 {}
N 1600 430 1600 450 {}
C {lab_pin.sym} 1600 510 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 -80 2 0 {name=CFF model=cap_cmim w=34.9u l=34.9u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -110 0 0 {name=l31 lab=SENSE}
C {lab_pin.sym} 2000 -50 0 0 {name=l32 lab=FB}
T {1.83 pF cancels fb pole, bottom on sense} 2030 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MTRACK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=GATE_SLAVE}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 20 330 0 1 {name=l36 lab=GATE_SLAVE}
T {1:80 replica of the slave, load-tracking; 0.48 um left 44 degrees at 0.25 mA, ff} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CINT1 model=cap_cmim w=67u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l37 lab=SLAVE_OUT}
C {lab_pin.sym} 400 330 0 0 {name=l38 lab=VSS}
T {6.7 pF, 40 pF in six} 430 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CINT2 model=cap_cmim w=67u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l39 lab=SLAVE_OUT}
C {lab_pin.sym} 600 330 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CINT3 model=cap_cmim w=67u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l41 lab=SLAVE_OUT}
C {lab_pin.sym} 800 330 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CINT4 model=cap_cmim w=67u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l43 lab=SLAVE_OUT}
C {lab_pin.sym} 1000 330 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CINT5 model=cap_cmim w=67u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l45 lab=SLAVE_OUT}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CINT6 model=cap_cmim w=67u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l47 lab=SLAVE_OUT}
C {lab_pin.sym} 1400 330 0 0 {name=l48 lab=VSS}
