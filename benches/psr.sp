* didcot_rail supply rejection at 100 kHz
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=10m cload=100p

vvin VIN 0 {vdd} ac 1

* reference and control levels
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
cref VREF 0 10p
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {range_pin*vdd}
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail
bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* a 1 uA kick and 50 ps steps in the transient that checks the point for ringing
vkick kick 0 pwl(0 0 100n 0 110n 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 90n 0 100n 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1

* .noise and .ac linearise an equilibrium that a ringing loop cannot hold, so the point is kicked first
tran 1n 350n 0 10n
set kick_plot = $curplot
let run_end = time[length(time) - 1]
meas tran window_max max v(VOUT) from=150n to=350n
meas tran window_min min v(VOUT) from=150n to=350n
let ripple_mv = 1e3 * (window_max - window_min)
print ripple_mv
let quiet = run_end gt 349n and ripple_mv le 2

op
let vout_dc = v(VOUT)
let supply = -i(vvin)
let quiet = {$kick_plot}.quiet
if abs(vout_dc - 0.9) le 0.036 and supply gt 10u and quiet
  ac lin 1 100k 100k
  let psr_100k_db = db(v(VOUT)/v(VIN))
  print psr_100k_db
end
.endc
