* load regulation deck on a 0.2 Ohm source whose sweep aborts at 10.2 mA
* bench: benches/load_regulation.sp
* absent: load_regulation_mv_per_ma
* absent: load_regulation_worst_mv_per_ma
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 dc {vdd}
rq VIN 0 10k
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)*tanh(v(VOUT)/0.1)
vsource SOURCE 0 0.902
rout SOURCE VOUT 0.2
* this node has no solution above 10.2 mA, so the sweep stops at 10 mA
bgarble GARBLE 0 i=v(GARBLE)*v(GARBLE) - (10.2m - v(LOAD))
