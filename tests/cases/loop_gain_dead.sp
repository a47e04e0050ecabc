* loop gain deck on a dead output, which must leave no data file
* bench: benches/loop_gain.sp
* absent: phase_margin_deg
.param vdd=1.2 range_pin=1 iload=0 cload=0 sense_v=1 sense_i=0 inner_v=0 drive_i=0 lopen=1e-12
vvin VIN 0 dc {vdd}
rq VIN 0 1.2meg
rl EA_OUT 0 1k
vprobe_sense SENSE VOUT dc 0 ac {sense_v}
iprobe_sense 0 SENSE dc 0 ac {sense_i}
vprobe_inner DRIVE EA_OUT dc 0 ac {inner_v}
iprobe_drive 0 DRIVE dc 0 ac {drive_i}
evout VOUT 0 DRIVE 0 1
r1 SENSE 0 1meg
vonset ONSET 0 0
