* didcot_rail start-up from EN
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=1m cload=100p

vvin VIN 0 {vdd}
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ven en_drive 0 pulse(0 {vdd} 5u 10n 10n 1 2)
ren en_drive EN 1k
vrange range_drive 0 {range_pin*vdd}
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* a 1 uA kick and 50 ps steps over the last 250 ns
vkick kick 0 pwl(0 0 59.75u 0 59.76u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 59.74u 0 59.75u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VOUT) v(VIN) v(EN)

tran 10n 60u 0 100n
let run_end = time[length(time) - 1]

* enable edge
let enable_threshold = 0.5 * vecmax(v(VIN))
let enable_time = -1
meas tran enable_time when v(EN)=$&enable_threshold rise=1

* last entry into the 4 % band before the judged window
let vout_error = abs(v(VOUT) - 0.9)
let settle_time = -1
meas tran settle_time when vout_error=36m cross=last

* settled level over the last 200 ns, after the kick has passed
meas tran window_max max v(VOUT) from=59.8u to=60u
meas tran window_min min v(VOUT) from=59.8u to=60u

if run_end gt 59.99u
  let min_vout_v = vecmin(v(VOUT))
  let ripple_mv = 1e3 * (window_max - window_min)
  print min_vout_v ripple_mv
  if enable_time gt 0
    meas tran vout_peak max v(VOUT) from=$&enable_time to=$&run_end
    let peak_vout_v = vout_peak
    print peak_vout_v
  end
  let settled = max(abs(window_max - 0.9), abs(window_min - 0.9)) lt 36m and ripple_mv le 2
  if enable_time gt 0 and settle_time gt enable_time and settled
    let startup_us = 1e6 * (settle_time - enable_time)
    print startup_us
  end
end
.endc
