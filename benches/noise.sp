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

.options method=gear reltol=1e-4

.control
set num_threads=1

op
let vout_dc = v(VOUT)
let supply = -i(vvin)
if abs(vout_dc - 0.9) le 0.036 and supply gt 10u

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
