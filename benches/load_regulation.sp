* didcot_rail load regulation from 0 to 20 mA
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 cload=100p

vvin VIN 0 {vdd}

* reference and control levels
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
cref VREF 0 10p
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {range_pin*vdd}
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

* load, its current in amperes set by the voltage of node LOAD
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

.options method=gear reltol=1e-4

.control
set num_threads=1

dc vload 0 20m 0.5m
let last = length(v(VOUT)) - 1
let supply = -i(vvin)

* ngspice stops a sweep at the first point that fails to converge and keeps the
* points before it, so the last point must be checked to be the full load
let complete = abs(v(LOAD)[last] - 20m) le 1u
let live_light = abs(v(VOUT)[0] - 0.9) le 0.036 and supply[0] gt 10u
let live_full = abs(v(VOUT)[last] - 0.9) le 0.036 and supply[last] gt 10u
if complete and live_light and live_full
  let load_regulation_mv_per_ma = abs(v(VOUT)[0] - v(VOUT)[last]) / 20m
  print load_regulation_mv_per_ma

  * 2 mA spans are four sweep steps
  let span_drop = abs(v(VOUT)[0, last - 4] - v(VOUT)[4, last])
  let load_regulation_worst_mv_per_ma = vecmax(span_drop) / 2m
  print load_regulation_worst_mv_per_ma
end
.endc
