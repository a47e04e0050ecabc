* startup deck on an output that stops at 0.8 V
* bench: benches/startup.sp
* absent: startup_us
* expect: peak_vout_v = 0.8 tol 0.0005
vvin VIN 0 1.2
ven EN 0 pwl(0 0 5u 0 5.01u 1.2)
vwave VOUT 0 pwl(0 0 5u 0 8u 0.8)
