* didcot_rail no-load quiescent current
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=0 cload=100p

vvin VIN 0 {vdd}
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

.options method=gear reltol=1e-4

.control
set num_threads=1

* the current is taken from a transient because a failed operating point can leave the bias at zero
tran 10n 40u 0 200n

* windowed avg measures return 0 past the end of an aborted run instead of failing
let run_end = time[length(time) - 1]

let supply_current = 0
let vout_level = -1
meas tran supply_current avg i(vvin) from=20u to=40u
meas tran vout_level avg v(VOUT) from=20u to=40u

let supply_ua = -1e6 * supply_current
let vout_error = abs(vout_level - 0.9)
if run_end gt 39.99u and vout_error lt 36m and supply_ua gt 10
  let iq_ua = supply_ua
  print iq_ua
end
.endc
