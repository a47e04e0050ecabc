* loop gain deck on an ideal gm stage and four buffered RC sections, five poles at 1 MHz and about 60 dB; the stand-in leaves lopen unused, so both probes see the one loop
* bench: benches/loop_gain.sp
* absent: phase_margin_deg
.param vdd=1.2 range_pin=1 iload=0 cload=15.9155p sense_v=1 sense_i=0 inner_v=0 drive_i=0 lopen=1e-12
vvin VIN 0 dc {vdd}
vref VREF 0 0.45
gamp EA_OUT 0 P4 VREF 200m
ibias VIN EA_OUT 90u
rl EA_OUT 0 10k
cload EA_OUT 0 {cload}
r1 SENSE FB 1meg
r2 FB 0 1meg
e1 B1 0 FB 0 1
ra B1 P1 1k
ca P1 0 159.155p
e2 B2 0 P1 0 1
rb B2 P2 1k
cb P2 0 159.155p
e3 B3 0 P2 0 1
rc B3 P3 1k
cc P3 0 159.155p
e4 B4 0 P3 0 1
rd B4 P4 1k
cd P4 0 159.155p
vprobe_sense SENSE VOUT dc 0 ac {sense_v}
iprobe_sense 0 SENSE dc 0 ac {sense_i}
vprobe_inner DRIVE EA_OUT dc 0 ac {inner_v}
iprobe_drive 0 DRIVE dc 0 ac {drive_i}
evout VOUT 0 DRIVE 0 1
vonset ONSET 0 0
