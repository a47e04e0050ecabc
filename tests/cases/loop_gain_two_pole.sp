* loop gain deck on an ideal gm stage into R||C, a unity buffer to VOUT and a resistive divider back to the probes; the stand-in leaves lopen unused, so both probes see the one loop
* bench: benches/loop_gain.sp
* absent: phase_margin_deg
.param vdd=1.2 range_pin=1 iload=0 cload=1.6n sense_v=1 sense_i=0 inner_v=0 drive_i=0 lopen=1e-12
vvin VIN 0 dc {vdd}
vref VREF 0 0.45
gamp EA_OUT 0 FB VREF 20m
ibias VIN EA_OUT 90.45u
rl EA_OUT 0 10k
cload EA_OUT 0 {cload}
r1 SENSE FB 1meg
r2 FB 0 1meg
cfb FB 0 0.159155p
vprobe_sense SENSE VOUT dc 0 ac {sense_v}
iprobe_sense 0 SENSE dc 0 ac {sense_i}
vprobe_inner DRIVE EA_OUT dc 0 ac {inner_v}
iprobe_drive 0 DRIVE dc 0 ac {drive_i}
evout VOUT 0 DRIVE 0 1
vonset ONSET 0 0
