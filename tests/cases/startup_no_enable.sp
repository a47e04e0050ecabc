* startup deck with EN held low
* bench: benches/startup.sp
* absent: startup_us
* absent: peak_vout_v
* expect: min_vout_v = 0 tol 0.0005
vvin VIN 0 1.2
ven EN 0 0
vwave VOUT 0 pwl(0 0 5u 0 8u 0.9)
