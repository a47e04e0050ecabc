* handover deck on a regulator held off
* bench: benches/handover.sp
* absent: handover_ma
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 dc {vdd}
rq VIN 0 1.2meg
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)*tanh(v(VOUT)/0.1)
rout VOUT 0 1k
