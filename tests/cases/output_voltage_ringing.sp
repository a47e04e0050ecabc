* output voltage deck on an output that rings 3 mV peak to peak at the end of the transient
* bench: benches/output_voltage.sp
* absent: vout_v
* expect: ripple_mv = 3 tol 0.01
* expect: ea_out_v = 0.6 tol 0.001
.param vdd=1.2 range_pin=1 iload=0 cload=0
vvin VIN 0 dc {vdd}
rq VIN 0 10k
vsource VOUT 0 pwl(0 0.9 4.8u 0.9 4.825u 0.9015 4.875u 0.8985 4.925u 0.9015 4.975u 0.8985 5u 0.9)

* inner nets at the depth of the real levels, the core flat as extracted
.subckt core_standin gnd
vtail xea_tail gnd 1.0
.ends
.subckt body_standin gnd
xcore gnd core_standin
.ends
.subckt regulator_standin gnd
vamplifier ea_out gnd 0.6
xbody gnd body_standin
.ends
xdut 0 regulator_standin
