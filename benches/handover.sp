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

xdut VIN 0 VOUT VOUT MASTER_OUT VOUT VREF EN RANGE EA_OUT EA_OUT didcot_rail_split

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

* a netlist without the master probe leaves the -1 A in place
let master = 0 * v(LOAD) - 1
let master = i(vmaster)
let probed = master[0] gt -1

* ngspice stops a sweep at the first point that fails to converge and keeps the
* points before it, so the last point must be checked to be the full load
let complete = abs(v(LOAD)[last] - 3m) le 1u
let live_light = abs(v(VOUT)[0] - 0.9) le 0.036 and supply[0] gt 10u
let live_full = abs(v(VOUT)[last] - 0.9) le 0.036 and supply[last] gt 10u
if complete and probed and live_light and live_full

  let excess = master - 0.1 * v(LOAD)

  * the search starts at the first step because any leakage is more than 10 % of no load
  if excess[1] ge 0
    let handover_ma = v(LOAD)[1] * 1e3
    echo "handover_ma is an upper bound, the master carries 10 % at the first step"
  else

    * first rising crossing of 10 %, interpolated between sweep points
    let handover_ma = v(LOAD)[last] * 1e3
    let k = 1
    while k lt last
      if excess[k + 1] ge 0
        let step = v(LOAD)[k + 1] - v(LOAD)[k]
        let handover_ma = (v(LOAD)[k] - excess[k] * step / (excess[k + 1] - excess[k])) * 1e3
        break
      end
      let k = k + 1
    end
    if k eq last
      echo "handover_ma is a lower bound, the master stays under 10 % up to full load"
    end
  end
  print handover_ma
end
.endc
