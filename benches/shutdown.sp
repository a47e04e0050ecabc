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

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 10n 31u 0 100n

* windowed max and avg measures return 0 past the end of an aborted run instead of failing
let run_end = time[length(time) - 1]

* regulation before the edge
let vout_level = -1
let supply_current = 0
meas tran vout_level avg v(VOUT) from=8u to=10u
meas tran supply_current avg i(vvin) from=8u to=10u
let supply_ua = -1e6 * supply_current
let vout_error = abs(vout_level - 0.9)

* falling edge
let disable_threshold = 0.5 * vecmax(v(VIN))
let disable_time = -1
meas tran disable_time when v(EN)=$&disable_threshold fall=1
let window_end = disable_time + 20u

if vout_error lt 36m and supply_ua gt 10 and disable_time gt 0 and window_end le run_end
  meas tran vout_peak max v(VOUT) from=$&disable_time to=$&window_end
  let peak_vout_v = vout_peak
  let off_vout_v = v(VOUT)[length(time) - 1]
  print peak_vout_v off_vout_v
end
.endc
