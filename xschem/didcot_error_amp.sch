v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=p5 lab=VIN}
C {lab_pin.sym} 220 -300 0 0 {name=p6 lab=IBIAS}
C {lab_pin.sym} 260 -270 0 1 {name=p7 lab=IBIAS}
C {lab_pin.sym} 260 -300 0 1 {name=p8 lab=VIN}
T {1 uA diode, same unit as tail} 200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=p9 lab=VIN}
C {lab_pin.sym} 460 -300 0 0 {name=p10 lab=IBIAS}
C {lab_pin.sym} 500 -270 0 1 {name=p11 lab=TAIL}
C {lab_pin.sym} 500 -300 0 1 {name=p12 lab=VIN}
T {tail unit, five give 5 uA} 440 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=p13 lab=VIN}
C {lab_pin.sym} 700 -300 0 0 {name=p14 lab=IBIAS}
C {lab_pin.sym} 740 -270 0 1 {name=p15 lab=TAIL}
C {lab_pin.sym} 740 -300 0 1 {name=p16 lab=VIN}
T {tail unit, five give 5 uA} 680 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=p17 lab=VIN}
C {lab_pin.sym} 940 -300 0 0 {name=p18 lab=IBIAS}
C {lab_pin.sym} 980 -270 0 1 {name=p19 lab=TAIL}
C {lab_pin.sym} 980 -300 0 1 {name=p20 lab=VIN}
T {tail unit, five give 5 uA} 920 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=p21 lab=VIN}
C {lab_pin.sym} 1180 -300 0 0 {name=p22 lab=IBIAS}
C {lab_pin.sym} 1220 -270 0 1 {name=p23 lab=TAIL}
C {lab_pin.sym} 1220 -300 0 1 {name=p24 lab=VIN}
T {tail unit, five give 5 uA} 1160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -300 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 1 {name=p25 lab=VIN}
C {lab_pin.sym} 1420 -300 0 0 {name=p26 lab=IBIAS}
C {lab_pin.sym} 1460 -270 0 1 {name=p27 lab=TAIL}
C {lab_pin.sym} 1460 -300 0 1 {name=p28 lab=VIN}
T {tail unit, five give 5 uA} 1400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=p2 lab=EN}
C {lab_pin.sym} 20 -270 0 1 {name=p3 lab=IBIAS}
C {lab_pin.sym} 20 -300 0 1 {name=p4 lab=VIN}
T {short switch, only pulls a gate} -40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=M14 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=p29 lab=VIN}
C {lab_pin.sym} 1660 -300 0 0 {name=p30 lab=EN}
C {lab_pin.sym} 1700 -270 0 1 {name=p31 lab=OUT}
C {lab_pin.sym} 1700 -300 0 1 {name=p32 lab=VIN}
T {10 um long, about 1 uA} 1640 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M8 l=1u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=p33 lab=TAIL}
C {lab_pin.sym} 460 0 0 0 {name=p34 lab=INP}
C {lab_pin.sym} 500 30 0 1 {name=p35 lab=INP_DRAIN}
C {lab_pin.sym} 500 0 0 1 {name=p36 lab=TAIL}
T {wide for weak inversion, 220 um2 for flicker} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M9 l=1u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=p37 lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=p38 lab=INN}
C {lab_pin.sym} 980 30 0 1 {name=p39 lab=OUT}
C {lab_pin.sym} 980 0 0 1 {name=p40 lab=TAIL}
T {wide for weak inversion, 220 um2 for flicker} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 150 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 120 0 1 {name=p64 lab=INP_DRAIN}
C {lab_pin.sym} 700 150 0 0 {name=p65 lab=EN}
C {lab_pin.sym} 740 180 0 1 {name=p66 lab=MIRROR}
C {lab_pin.sym} 740 150 0 1 {name=p67 lab=VSS}
T {few mV drop, low leakage off} 680 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=p41 lab=MIRROR}
C {lab_pin.sym} 220 300 0 0 {name=p42 lab=MIRROR}
C {lab_pin.sym} 260 330 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 260 300 0 1 {name=p44 lab=VSS}
T {unit shared with next stage inputs} 200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=p45 lab=MIRROR}
C {lab_pin.sym} 460 300 0 0 {name=p46 lab=MIRROR}
C {lab_pin.sym} 500 330 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 500 300 0 1 {name=p48 lab=VSS}
T {unit shared with next stage inputs} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=p49 lab=OUT}
C {lab_pin.sym} 940 300 0 0 {name=p50 lab=MIRROR}
C {lab_pin.sym} 980 330 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 980 300 0 1 {name=p52 lab=VSS}
T {unit shared with next stage inputs} 920 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p53 lab=OUT}
C {lab_pin.sym} 1180 300 0 0 {name=p54 lab=MIRROR}
C {lab_pin.sym} 1220 330 0 1 {name=p55 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=p56 lab=VSS}
T {unit shared with next stage inputs} 1160 360 0 0 0.2 0.2 {}
C {iopin.sym} 1960 -300 0 0 {name=p57 lab=VIN}
C {iopin.sym} 1960 -260 0 0 {name=p58 lab=VSS}
C {ipin.sym} 1960 -220 0 0 {name=p59 lab=INP}
C {ipin.sym} 1960 -180 0 0 {name=p60 lab=INN}
C {opin.sym} 1960 -140 0 0 {name=p61 lab=OUT}
C {ipin.sym} 1960 -100 0 0 {name=p62 lab=IBIAS}
C {ipin.sym} 1960 -60 0 0 {name=p63 lab=EN}

C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 200 0 0 {name=l68 lab=EN}
C {lab_pin.sym} 1700 170 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 1700 200 0 1 {name=l70 lab=VIN}
C {lab_pin.sym} 1700 230 0 1 {name=l71 lab=DISABLE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 200 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 1900 170 0 1 {name=l73 lab=DISABLE}
C {lab_pin.sym} 1900 200 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1900 230 0 1 {name=l75 lab=VSS}
T {inverter, DISABLE} 1680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 400 0 0 {name=l76 lab=DISABLE}
C {lab_pin.sym} 1700 370 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 1700 400 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1700 430 0 1 {name=l79 lab=MIRROR}
T {ties OUT to MIRROR while EN is low, so OUT rests near its working level and Cm kicks VOUT little at enable} 1640 450 0 0 0.2 0.2 {}
T {enable clamp, on until READY} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MCREF l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l_MCREF_g lab=READY}
C {lab_pin.sym} 20 670 0 1 {name=l_MCREF_s lab=VIN}
C {lab_pin.sym} 20 730 0 1 {name=l_MCREF_d lab=CLAMP_GATE}
C {lab_pin.sym} 20 700 0 1 {name=l_MCREF_b lab=VIN}
T {10 um long, about one mirror unit's current} -40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 700 0 0 {name=MCREPLICA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 700 0 0 {name=l_MCREPLICA_g lab=CLAMP_GATE}
C {lab_pin.sym} 260 670 0 1 {name=l_MCREPLICA_d lab=CLAMP_GATE}
C {lab_pin.sym} 260 730 0 1 {name=l_MCREPLICA_s lab=CLAMP_UNIT}
C {lab_pin.sym} 260 700 0 1 {name=l_MCREPLICA_b lab=VSS}
T {one finger of the clamp} 200 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=MCUNIT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 700 0 0 {name=l_MCUNIT_g lab=CLAMP_UNIT}
C {lab_pin.sym} 500 670 0 1 {name=l_MCUNIT_d lab=CLAMP_UNIT}
C {lab_pin.sym} 500 730 0 1 {name=l_MCUNIT_s lab=VSS}
C {lab_pin.sym} 500 700 0 1 {name=l_MCUNIT_b lab=VSS}
T {mirror unit, sets the clamp level} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=MCLAMP l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 700 0 0 {name=l_MCLAMP_g lab=CLAMP_GATE}
C {lab_pin.sym} 740 670 0 1 {name=l_MCLAMP_d lab=VIN}
C {lab_pin.sym} 740 730 0 1 {name=l_MCLAMP_s lab=OUT}
C {lab_pin.sym} 740 700 0 1 {name=l_MCLAMP_b lab=VSS}
T {four fingers for the four mirror units, 100 uA at 0.25 V under the level. A follower four times wider held OUT while VOUT was still falling, so READY came early and VOUT peaked at 0.947 V} 680 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 700 0 0 {name=MCOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 700 0 0 {name=l_MCOFF_g lab=READY}
C {lab_pin.sym} 980 670 0 1 {name=l_MCOFF_d lab=CLAMP_GATE}
C {lab_pin.sym} 980 730 0 1 {name=l_MCOFF_s lab=VSS}
C {lab_pin.sym} 980 700 0 1 {name=l_MCOFF_b lab=VSS}
T {only pulls a gate} 920 750 0 0 0.2 0.2 {}
T {READY latch} 0 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MRSENSE l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1000 0 0 {name=l_MRSENSE_g lab=SENSE}
C {lab_pin.sym} 500 970 0 1 {name=l_MRSENSE_d lab=PENDING}
C {lab_pin.sym} 500 1030 0 1 {name=l_MRSENSE_s lab=VSS}
C {lab_pin.sym} 500 1000 0 1 {name=l_MRSENSE_b lab=VSS}
T {mirror unit, reads OUT through MRPASS} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MRTRIP l=16u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1000 0 0 {name=l_MRTRIP_g lab=READY}
C {lab_pin.sym} 740 970 0 1 {name=l_MRTRIP_s lab=VIN}
C {lab_pin.sym} 740 1030 0 1 {name=l_MRTRIP_d lab=PENDING}
C {lab_pin.sym} 740 1000 0 1 {name=l_MRTRIP_b lab=VIN}
T {10/16 of MCREF, so READY sets between 40 mV under and 13 mV over the mirror level over the corners} 680 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MRRESET l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1000 0 0 {name=l_MRRESET_g lab=EN}
C {lab_pin.sym} 980 970 0 1 {name=l_MRRESET_s lab=VIN}
C {lab_pin.sym} 980 1030 0 1 {name=l_MRRESET_d lab=PENDING}
C {lab_pin.sym} 980 1000 0 1 {name=l_MRRESET_b lab=VIN}
T {outruns MRHOLD tenfold} 920 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MRHOLD l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l_MRHOLD_g lab=READY}
C {lab_pin.sym} 1220 970 0 1 {name=l_MRHOLD_d lab=PENDING}
C {lab_pin.sym} 1220 1030 0 1 {name=l_MRHOLD_s lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l_MRHOLD_b lab=VSS}
T {long, so MRRESET wins while EN is low} 1160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MRINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1000 0 0 {name=l_MRINVP_g lab=PENDING}
C {lab_pin.sym} 1460 970 0 1 {name=l_MRINVP_s lab=VIN}
C {lab_pin.sym} 1460 1030 0 1 {name=l_MRINVP_d lab=READY}
C {lab_pin.sym} 1460 1000 0 1 {name=l_MRINVP_b lab=VIN}
T {inverter, READY} 1400 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MRINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1000 0 0 {name=l_MRINVN_g lab=PENDING}
C {lab_pin.sym} 1700 970 0 1 {name=l_MRINVN_d lab=READY}
C {lab_pin.sym} 1700 1030 0 1 {name=l_MRINVN_s lab=VSS}
C {lab_pin.sym} 1700 1000 0 1 {name=l_MRINVN_b lab=VSS}
T {inverter, READY} 1640 1050 0 0 0.2 0.2 {}
C {opin.sym} 1960 -20 0 0 {name=p100 lab=READY}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MRPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l_MRPASS_g lab=WAITING}
C {lab_pin.sym} 20 1170 0 1 {name=l_MRPASS_d lab=OUT}
C {lab_pin.sym} 20 1230 0 1 {name=l_MRPASS_s lab=SENSE}
C {lab_pin.sym} 20 1200 0 1 {name=l_MRPASS_b lab=VSS}
T {passes OUT to the sense gate until READY, because the 4 um2 gate left on OUT added 0.04 mV to the late ringing at fast, 85 C. Driven from WAITING, as PENDING sags before the inverter trips} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MRGROUND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1200 0 0 {name=l_MRGROUND_g lab=READY}
C {lab_pin.sym} 260 1170 0 1 {name=l_MRGROUND_d lab=SENSE}
C {lab_pin.sym} 260 1230 0 1 {name=l_MRGROUND_s lab=VSS}
C {lab_pin.sym} 260 1200 0 1 {name=l_MRGROUND_b lab=VSS}
T {only pulls a gate} 200 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MRWAITP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1200 0 0 {name=l_MRWAITP_g lab=READY}
C {lab_pin.sym} 500 1170 0 1 {name=l_MRWAITP_s lab=VIN}
C {lab_pin.sym} 500 1230 0 1 {name=l_MRWAITP_d lab=WAITING}
C {lab_pin.sym} 500 1200 0 1 {name=l_MRWAITP_b lab=VIN}
T {inverter, WAITING} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MRWAITN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1200 0 0 {name=l_MRWAITN_g lab=READY}
C {lab_pin.sym} 740 1170 0 1 {name=l_MRWAITN_d lab=WAITING}
C {lab_pin.sym} 740 1230 0 1 {name=l_MRWAITN_s lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l_MRWAITN_b lab=VSS}
T {inverter, WAITING} 680 1250 0 0 0.2 0.2 {}
