* psr deck on a passive 1:10 divider
* bench: benches/psr.sp
* expect: psr_100k_db = -20.0 tol 0.05
.param vdd=9 range_pin=1 iload=1m cload=0
vvin VIN 0 dc {vdd} ac 1
r1 VIN VOUT 81k
r2 VOUT 0 9k
