* loop gain deck at the onset, on a master that stays at 5 % of the load, so there is no onset
* bench: benches/loop_gain.sp
* absent: onset_ma
* absent: judged_ma
.param vdd=1.2 range_pin=1 iload=0 cload=0 sense_v=1 sense_i=0 inner_v=0 drive_i=0 lopen=1e-12 onset_factor=1
vvin VIN 0 dc {vdd}
vout VOUT 0 0.9
vload LOAD 0 dc {iload}
vmaster MASTER_OUT 0 0
bmaster 0 MASTER_OUT i=0.05*v(LOAD)
vonset ONSET 0 {onset_factor}
