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

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 10n 60u 0 100n
let run_end = time[length(time) - 1]

* enable edge
let enable_threshold = 0.5 * vecmax(v(VIN))
let enable_time = -1
meas tran enable_time when v(EN)=$&enable_threshold rise=1

* last entry into the 4 % band, which counts only if VOUT is still inside it at the end
let vout_error = abs(v(VOUT) - 0.9)
let final_error = vout_error[length(vout_error) - 1]
let settle_time = -1
meas tran settle_time when vout_error=36m cross=last

if run_end gt 59.99u
  let min_vout_v = vecmin(v(VOUT))
  print min_vout_v
  if enable_time gt 0
    meas tran vout_peak max v(VOUT) from=$&enable_time to=$&run_end
    let peak_vout_v = vout_peak
    print peak_vout_v
  end
  if enable_time gt 0 and settle_time gt enable_time and final_error lt 36m
    let startup_us = 1e6 * (settle_time - enable_time)
    print startup_us
  end
end
.endc
