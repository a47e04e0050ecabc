* psr deck on a stand-in that passes twice the supply ripple, so the sign is kept
* bench: benches/psr.sp
* expect: psr_100k_db = 6.02 tol 0.05
.param vdd=1.2 range_pin=1 iload=1m cload=0
vvin VIN 0 dc {vdd} ac 1
bout VOUT 0 v=0.9 + 2*(v(VIN) - 1.2)
rq VIN 0 10k
