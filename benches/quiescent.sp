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

* a 1 uA kick and 50 ps steps over the last 250 ns
vkick kick 0 pwl(0 0 18u 0 18.01u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 17.99u 0 18u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VOUT) i(vvin)

* the current is taken from a transient because a failed operating point can leave the bias at zero
tran 10n 18.25u 0 200n
let run_end = time[length(time) - 1]

let supply_current = 0
meas tran supply_current avg i(vvin) from=16u to=18u

* level over the last 200 ns, after the kick has passed
meas tran window_level avg v(VOUT) from=18.05u to=18.25u
meas tran window_max max v(VOUT) from=18.05u to=18.25u
meas tran window_min min v(VOUT) from=18.05u to=18.25u

if run_end gt 18.24u
  let ripple_mv = 1e3 * (window_max - window_min)
  print ripple_mv
  let supply_ua = -1e6 * supply_current
  if abs(window_level - 0.9) lt 36m and ripple_mv le 2 and supply_ua gt 10
    let iq_ua = supply_ua
    print iq_ua
  end
end
.endc
