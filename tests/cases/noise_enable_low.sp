* noise deck on a regulator held off: VOUT at 0 V and 1 uA from VIN
* bench: benches/noise.sp
* absent: output_noise_uvrms
* absent: divider_noise_uvrms
.param vdd=1.2 range_pin=1 iload=1m cload=0
vvin VIN 0 dc {vdd}
rq VIN 0 1.2meg
r1 VIN VOUT 10meg
r2 VOUT 0 10
