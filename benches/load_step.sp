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

* a 1 uA kick and 50 ps steps over the last 250 ns before each step and at the end
vkick kick 0 pwl(0 0 14.75u 0 14.76u 1u 15u 1u 15.01u 0 34.75u 0 34.76u 1u 35u 1u 35.01u 0 54.75u 0 54.76u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 14.74u 0 14.75u 1 15u 1 15.01u 0 34.74u 0 34.75u 1 35u 1 35.01u 0 54.74u 0 54.75u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

* rshunt puts 1 pS from every node to ground (1 pA per volt, under 1e-6 of the
* feedback divider's current). Without it the run at slow, 85 C stops with
* 'Timestep too small' at the 35 us breakpoint while the 50 ps bound is on;
* the design notes give the runs.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(VOUT) i(vvin)

tran 10n 55u 0 50n

* windowed max, min and avg measures return 0 past the end of an aborted run instead of failing
let run_end = time[length(time) - 1]

* settled levels over the last 200 ns of each window, after the kick has passed
let supply_current = 0
meas tran light_level avg v(VOUT) from=14.8u to=15u
meas tran heavy_level avg v(VOUT) from=34.8u to=35u
meas tran supply_current avg i(vvin) from=14.8u to=15u
let worst_error = 0
let worst_ripple = 0
foreach stop 15u 35u 55u
  let start = $stop - 200n
  meas tran window_max max v(VOUT) from=$&start to=$stop
  meas tran window_min min v(VOUT) from=$&start to=$stop
  let worst_error = max(worst_error, max(abs(window_max - 0.9), abs(window_min - 0.9)))
  let worst_ripple = max(worst_ripple, window_max - window_min)
end

* excursions over each step and its recovery
meas tran lowest min v(VOUT) from=15u to=35u
meas tran highest max v(VOUT) from=35u to=55u

* figures only from a live regulator that is quiet at each settled level
if run_end gt 54.99u
  let ripple_mv = 1e3 * worst_ripple
  print ripple_mv
  let supply_ua = -1e6 * supply_current
  if worst_error lt 36m and ripple_mv le 2 and supply_ua gt 10
    let undershoot_mv = 1e3 * abs(light_level - lowest)
    let overshoot_mv = 1e3 * abs(highest - heavy_level)
    print undershoot_mv overshoot_mv
  end
end
.endc
