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

* a 1 uA kick and 50 ps steps over the last 250 ns
vkick kick 0 pwl(0 0 1.04975m 0 1.04976m 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 1.04974m 0 1.04975m 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VOUT) v(VIN)

tran 100n 1.05m 0 500n

* read 50 us after the ramp, over the last 200 ns after the kick, and only if VIN has stopped rising by then
let vin_ramp_end = -1
let vin_final = -1
meas tran vin_ramp_end find v(VIN) at=1m
meas tran vin_final find v(VIN) at=1.05m
meas tran window_level avg v(VOUT) from=1.0498m to=1.05m
meas tran window_max max v(VOUT) from=1.0498m to=1.05m
meas tran window_min min v(VOUT) from=1.0498m to=1.05m
let vin_drift = abs(vin_final - vin_ramp_end)
if vin_ramp_end gt 0 and vin_drift lt 1m
  let ripple_mv = 1e3 * (window_max - window_min)
  print ripple_mv
  if ripple_mv le 2
    let vout_v = window_level
    print vout_v
  end
end
.endc
