* didcot_rail output noise from 10 kHz to 1 MHz
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=1m cload=100p

vvin VIN 0 {vdd}

* reference and control levels
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k noisy=0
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

  * ngspice refuses a noise input source without an ac value, and vvin carries none in this deck
  alter @vvin[acmag] = 1
  noise v(VOUT) vvin dec 20 10k 1meg 1
  echo "reference and its 100 kOhm filter resistor are excluded (noisy=0)"

  setplot noise2
  let output_noise_uvrms = onoise_total * 1e6
  print output_noise_uvrms

  * divider share, summed from the per-device spectra of the nine rppd units
  * ngspice lists each unit's own output noise, so the sum is exact and carries the closed-loop shaping
  setplot noise1
  let divider_psd = onoise_n.xdut.xbody.xpass.xr1.nr1^2
  foreach unit 2 3 4 5 6 7 8 9
    let divider_psd = divider_psd + onoise_n.xdut.xbody.xpass.xr{$unit}.nr1^2
  end
  let divider_total = sqrt(integ(divider_psd))
  let divider_noise_uvrms = divider_total[length(divider_total) - 1] * 1e6
  print divider_noise_uvrms
end
.endc
