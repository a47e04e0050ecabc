* didcot_rail EN low for 20 ns, 100 ns, 1 us and 20 us under load
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=1m cload=100p

vvin VIN 0 {vdd}
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p

* each low time runs from the start of the falling edge to the start of the rising one
ven en_drive 0 pwl(0 {vdd}
+ 2u {vdd} 2.01u 0 2.02u 0 2.03u {vdd}
+ 8u {vdd} 8.01u 0 8.1u 0 8.11u {vdd}
+ 14u {vdd} 14.01u 0 15u 0 15.01u {vdd}
+ 21u {vdd} 21.01u 0 41u 0 41.01u {vdd})
ren en_drive EN 1k
vrange range_drive 0 {range_pin*vdd}
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* A 1 uA kick and 50 ps steps over the last 250 ns. The run ends in the state it starts from,
* so the first level is judged on the coarse steps alone.
vkick kick 0 pwl(0 0 46.75u 0 46.76u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 46.74u 0 46.75u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(VOUT) i(vvin)

tran 10n 47u 0 50n
let run_end = time[length(time) - 1]

* level before the first pulse, and the settled level over the last 200 ns
let supply_current = 0
meas tran supply_current avg i(vvin) from=1.5u to=2u
meas tran first_level avg v(VOUT) from=1.5u to=2u
meas tran window_max max v(VOUT) from=46.8u to=47u
meas tran window_min min v(VOUT) from=46.8u to=47u
let worst_error = max(abs(first_level - 0.9), max(abs(window_max - 0.9), abs(window_min - 0.9)))
let worst_ripple = window_max - window_min

* peak from each rising edge to the next falling one, and the floor throughout
meas tran peak_short max v(VOUT) from=2.02u to=8u
meas tran peak_brief max v(VOUT) from=8.1u to=14u
meas tran peak_middle max v(VOUT) from=15u to=21u
meas tran peak_long max v(VOUT) from=41u to=47u
let peak = max(max(peak_short, peak_brief), max(peak_middle, peak_long))
meas tran lowest min v(VOUT) from=0 to=47u

if run_end gt 46.99u
  let ripple_mv = 1e3 * worst_ripple
  print ripple_mv
  let supply_ua = -1e6 * supply_current
  if worst_error lt 36m and ripple_mv le 2 and supply_ua gt 10
    let peak_vout_v = peak
    let min_vout_v = lowest
    print peak_vout_v min_vout_v
  end
end
.endc
