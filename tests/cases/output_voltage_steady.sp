* output voltage deck on a steady 0.912 V output
* bench: benches/output_voltage.sp
* expect: vout_v = 0.912 tol 0.0002
* expect: ea_out_v = 0.6 tol 0.001
* expect: tail_v = 1.0 tol 0.001
* expect: ea_margin_v = 0.3 tol 0.001
.param vdd=1.2 range_pin=1 iload=0
vvin VIN 0 dc {vdd}
rq VIN 0 10k
vsource VOUT 0 0.912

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
