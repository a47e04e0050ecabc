* load regulation deck, 0.1 mV/mA up to 10 mA and 0.5 mV/mA above
* bench: benches/load_regulation.sp
* expect: load_regulation_mv_per_ma = 0.3 tol 0.002
* expect: load_regulation_worst_mv_per_ma = 0.5 tol 0.002
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 dc {vdd}
rq VIN 0 10k
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)*tanh(v(VOUT)/0.1)
bout VOUT 0 v=0.903 - 0.1*v(LOAD) - 0.4*max(v(LOAD) - 10m, 0)
