* didcot_rail shutdown from EN
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=0 cload=0

vvin VIN 0 {vdd}
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ven en_drive 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
ren en_drive EN 1k
vrange range_drive 0 {range_pin*vdd}
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* a 1 uA kick and 50 ps steps over the last 250 ns before the edge
vkick kick 0 pwl(0 0 9.75u 0 9.76u 1u 10u 1u 10.01u 0)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 9.74u 0 9.75u 1 10u 1 10.01u 0)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VOUT) v(VIN) v(EN) i(vvin)

tran 10n 31u 0 100n

* windowed max and avg measures return 0 past the end of an aborted run instead of failing
let run_end = time[length(time) - 1]

* regulation over the last 200 ns before the edge, after the kick has passed
let supply_current = 0
meas tran supply_current avg i(vvin) from=9.8u to=10u
meas tran window_max max v(VOUT) from=9.8u to=10u
meas tran window_min min v(VOUT) from=9.8u to=10u
let supply_ua = -1e6 * supply_current
let window_error = max(abs(window_max - 0.9), abs(window_min - 0.9))
let ripple_mv = 1e3 * (window_max - window_min)

* falling edge
let disable_threshold = 0.5 * vecmax(v(VIN))
let disable_time = -1
meas tran disable_time when v(EN)=$&disable_threshold fall=1
let window_end = disable_time + 20u

if disable_time gt 0 and window_end le run_end
  print ripple_mv
  if window_error lt 36m and ripple_mv le 2 and supply_ua gt 10
    meas tran vout_peak max v(VOUT) from=$&disable_time to=$&window_end
    let peak_vout_v = vout_peak
    let off_vout_v = v(VOUT)[length(time) - 1]
    print peak_vout_v off_vout_v
  end
end
.endc
