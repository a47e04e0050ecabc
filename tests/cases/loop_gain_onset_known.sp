* loop gain deck at the onset, on a master that carries L^2 / 2.2 mA, so 10 % at 0.22 mA; a linear
* reading between the 0.2 and 0.25 mA steps gives 0.2174 mA, and the judged load is 1.2 times it
* bench: benches/loop_gain.sp
* expect: onset_ma = 0.2174 tol 0.002
* expect: judged_ma = 0.2609 tol 0.002
.param vdd=1.2 range_pin=1 iload=0 cload=0 sense_v=1 sense_i=0 inner_v=0 drive_i=0 lopen=1e-12 onset_factor=1.2
vvin VIN 0 dc {vdd}
vout VOUT 0 0.9
vload LOAD 0 dc {iload}
vmaster MASTER_OUT 0 0
bmaster 0 MASTER_OUT i=v(LOAD)*v(LOAD)/2.2m
vonset ONSET 0 {onset_factor}
