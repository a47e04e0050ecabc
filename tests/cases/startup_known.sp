* startup deck on an output that overshoots to 0.95 V and is back inside 0.936 V at 8.56 us
* bench: benches/startup.sp
* expect: startup_us = 3.555 tol 0.005
* expect: peak_vout_v = 0.95 tol 0.0005
* expect: min_vout_v = -0.02 tol 0.0005
vvin VIN 0 1.2
ven EN 0 pwl(0 0 5u 0 5.01u 1.2)
* the 1 V glitch at 4 us comes before EN and must not count as the peak
vwave VOUT 0 pwl(0 -0.02 2u -0.02 2.5u -0.01 3.5u -0.01 3.8u 1.0 4.2u 0 5u 0 8u 0.95 10u 0.9)
