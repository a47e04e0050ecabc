* didcot_rail start-up on a 1 ms supply ramp, EN and RANGE tied to VIN
.include spice/didcot_rail.spice
.param vdd=1.2 iload=1m cload=100p

vvin VIN 0 pwl(0 0 1m {vdd})
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ren VIN EN 1k
rrange VIN RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 100n 1.05m 0 500n

* read 50 us after the ramp, and only if VIN has stopped rising by then
let vout_final = -1
let vin_ramp_end = -1
let vin_final = -1
meas tran vout_final find v(VOUT) at=1.05m
meas tran vin_ramp_end find v(VIN) at=1m
meas tran vin_final find v(VIN) at=1.05m
let vin_drift = abs(vin_final - vin_ramp_end)
if vout_final gt -1 and vin_ramp_end gt 0 and vin_drift lt 1m
  let vout_v = vout_final
  print vout_v
end
.endc
