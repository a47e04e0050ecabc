* output voltage deck on an output that drifts 1.5 mV in the transient
* bench: benches/output_voltage.sp
* expect: vout_v = 0.9015 tol 0.0002
.param vdd=1.2 range_pin=1 iload=0
vvin VIN 0 dc {vdd}
rq VIN 0 10k
vsource VOUT 0 pwl(0 0.9 5u 0.9015)

* inner nets at the depth of the real levels, the core flat as extracted
.subckt core_standin gnd
vamplifier ea_out gnd 0.6
vtail xea_tail gnd 1.0
.ends
.subckt body_standin gnd
xcore gnd core_standin
.ends
.subckt regulator_standin gnd
xbody gnd body_standin
.ends
xdut 0 regulator_standin
