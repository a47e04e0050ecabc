* noise deck on a resistive divider, 7.5 kOhm seen from VOUT at 27 C
* bench: benches/noise.sp
* expect: output_noise_uvrms = 11.094 tol 0.05
* absent: divider_noise_uvrms
.param vdd=1.2 range_pin=1 iload=1m cload=0
vvin VIN 0 dc {vdd}
r1 VIN VOUT 10k
r2 VOUT 0 30k
