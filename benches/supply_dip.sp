* didcot_rail VIN dipping into dropout for 5 us and back, 1 us edges
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=1m cload=100p dip_v=0.8

vvin VIN 0 pwl(0 {vdd} 2u {vdd} 3u {dip_v} 8u {dip_v} 9u {vdd})
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ven en_drive 0 {vdd}
ren en_drive EN 1k
vrange range_drive 0 {range_pin*vdd}
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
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

* peak from the start of the return to the end
meas tran returned_max max v(VOUT) from=8u to=20u

if run_end gt 19.99u
  let ripple_mv = 1e3 * worst_ripple
  print ripple_mv
  let supply_ua = -1e6 * supply_current
  if worst_error lt 36m and ripple_mv le 2 and supply_ua gt 10
    let peak_vout_v = returned_max
    print peak_vout_v
  end
end
.endc
