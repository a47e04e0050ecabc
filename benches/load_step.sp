* didcot_rail load step, 0.1 mA to 10 mA and back with 1 us edges
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 cload=100p

vvin VIN 0 {vdd}
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ven en_drive 0 {vdd}
ren en_drive EN 1k
vrange range_drive 0 {range_pin*vdd}
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

* load profile in amperes
vprofile profile 0 pwl(0 0.1m 15u 0.1m 16u 10m 35u 10m 36u 0.1m)
bload VOUT 0 i=v(profile)*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 10n 55u 0 50n

* windowed max, min and avg measures return 0 past the end of an aborted run instead of failing
let run_end = time[length(time) - 1]

let light_level = -1
let supply_current = 0
meas tran light_level avg v(VOUT) from=14u to=15u
meas tran heavy_level avg v(VOUT) from=34u to=35u
meas tran lowest min v(VOUT) from=15u to=35u
meas tran highest max v(VOUT) from=35u to=55u
meas tran supply_current avg i(vvin) from=14u to=15u

* figures only from a live regulator that has settled before the first step
let supply_ua = -1e6 * supply_current
let light_error = abs(light_level - 0.9)
if run_end gt 54.99u and light_error lt 36m and supply_ua gt 10
  let undershoot_mv = 1e3 * abs(light_level - lowest)
  let overshoot_mv = 1e3 * abs(highest - heavy_level)
  print undershoot_mv overshoot_mv
end
.endc
