* didcot_rail overload for 5 us from the base load and back, 1 us edges
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=1m cload=100p overload=30m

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
vprofile profile 0 pwl(0 {iload} 2u {iload} 3u {overload} 8u {overload} 9u {iload})
bload VOUT 0 i=v(profile)*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* A 1 uA kick and 50 ps steps over the last 250 ns. The run ends in the state it starts from,
* so the first level is judged on the coarse steps alone.
vkick kick 0 pwl(0 0 19.75u 0 19.76u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 19.74u 0 19.75u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(VOUT) i(vvin)

tran 10n 20u 0 50n
let run_end = time[length(time) - 1]

* level before the event, and the settled level over the last 200 ns
let supply_current = 0
meas tran supply_current avg i(vvin) from=1.5u to=2u
meas tran first_level avg v(VOUT) from=1.5u to=2u
meas tran window_max max v(VOUT) from=19.8u to=20u
meas tran window_min min v(VOUT) from=19.8u to=20u
let worst_error = max(abs(first_level - 0.9), max(abs(window_max - 0.9), abs(window_min - 0.9)))
let worst_ripple = window_max - window_min

* from the end of the release edge, and from 5 us later
meas tran released_max max v(VOUT) from=9u to=20u
meas tran released_min min v(VOUT) from=9u to=20u
meas tran recovered_max max v(VOUT) from=14u to=20u
meas tran recovered_min min v(VOUT) from=14u to=20u

if run_end gt 19.99u
  let ripple_mv = 1e3 * worst_ripple
  print ripple_mv
  let supply_ua = -1e6 * supply_current
  if worst_error lt 36m and ripple_mv le 2 and supply_ua gt 10
    let release_deviation_mv = 1e3 * max(released_max - 0.9, 0.9 - released_min)
    let recovery_deviation_mv = 1e3 * max(recovered_max - 0.9, 0.9 - recovered_min)
    print release_deviation_mv recovery_deviation_mv
  end
end
.endc
