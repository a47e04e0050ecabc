* loop gain deck on an ideal gm stage into R||C with a resistive divider back to the probes
* bench: benches/loop_gain.sp
* absent: phase_margin_deg
.param vdd=1.2 range_pin=1 iload=0 cload=1.6n sense_v=1 sense_i=0 pass_v=0 pass_i=0
vvin VIN 0 dc {vdd}
vref VREF 0 0.45
gamp PASS_OUT 0 FB VREF 20m
ibias VIN PASS_OUT 90.45u
rl PASS_OUT 0 10k
cload VOUT 0 {cload}
r1 SENSE FB 1meg
r2 FB 0 1meg
cfb FB 0 0.159155p
vprobe_sense SENSE VOUT dc 0 ac {sense_v}
iprobe_sense 0 SENSE dc 0 ac {sense_i}
vprobe_pass VOUT PASS_OUT dc 0 ac {pass_v}
iprobe_pass 0 VOUT dc 0 ac {pass_i}
