* load regulation deck on an output that rises with load
* bench: benches/load_regulation.sp
* expect: load_regulation_mv_per_ma = 0.25 tol 0.002
* expect: load_regulation_worst_mv_per_ma = 0.25 tol 0.002
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 dc {vdd}
rq VIN 0 10k
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)*tanh(v(VOUT)/0.1)
bout VOUT 0 v=0.897 + 0.25*v(LOAD)
