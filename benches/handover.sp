* didcot_rail handover from the slave to the master pass device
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

xdut VIN 0 VOUT VOUT MASTER_OUT VOUT VREF EN RANGE didcot_rail_split

* master drain current probe
vmaster MASTER_OUT VOUT 0

* load, its current in amperes set by the voltage of node LOAD
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

.options method=gear reltol=1e-4

.control
set num_threads=1

save v(VOUT) v(LOAD) i(vvin) i(vmaster)
dc vload 0 3m 0.05m
let last = length(v(VOUT)) - 1
let supply = -i(vvin)
let live_light = abs(v(VOUT)[0] - 0.9) le 0.036 and supply[0] gt 10u
let live_full = abs(v(VOUT)[last] - 0.9) le 0.036 and supply[last] gt 10u
if live_light and live_full

  let master = i(vmaster)
  let excess = master - 0.1 * v(LOAD)

  * first rising crossing of 10 %, interpolated between sweep points
  let handover_ma = -1
  let k = 0
  while k lt last
    if excess[k] le 0 and excess[k + 1] gt 0
      let step = v(LOAD)[k + 1] - v(LOAD)[k]
      let handover_ma = (v(LOAD)[k] - excess[k] * step / (excess[k + 1] - excess[k])) * 1e3
      break
    end
    let k = k + 1
  end
  if handover_ma ge 0
    print handover_ma
  end
end
.endc
