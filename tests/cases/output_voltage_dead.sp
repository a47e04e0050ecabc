* output voltage deck on a dead output
* bench: benches/output_voltage.sp
* absent: vout_v
* absent: ea_margin_v
.param vdd=1.2 range_pin=1 iload=0
vvin VIN 0 dc {vdd}
rq VIN 0 10k
rout VOUT 0 1k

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
