* loop gain deck at the onset, on a sweep that stops at 2 mA because VOUT collapses; the master's
* crossing at 0.22 mA lies before the stop, and still no figure may come from an unfinished sweep
* bench: benches/loop_gain.sp
* absent: onset_ma
.param vdd=1.2 range_pin=1 iload=0 cload=0 sense_v=1 sense_i=0 inner_v=0 drive_i=0 lopen=1e-12 onset_factor=1
vvin VIN 0 dc {vdd}
vload LOAD 0 dc {iload}
vmaster MASTER_OUT 0 0
bmaster 0 MASTER_OUT i=v(LOAD)*v(LOAD)/2.2m
vonset ONSET 0 {onset_factor}
* a diode-like element that has no solution beyond 2 mA
bout VOUT 0 v=0.9*sqrt(2m - v(LOAD))/sqrt(2m)
