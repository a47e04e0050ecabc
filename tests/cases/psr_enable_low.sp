* psr deck on a regulator held off: VOUT at 0 V and 1 uA from VIN
* bench: benches/psr.sp
* absent: psr_100k_db
.param vdd=1.2 range_pin=1 iload=1m cload=0
vvin VIN 0 dc {vdd} ac 1
rq VIN 0 1.2meg
rout VOUT 0 1k
