* startup deck on an output that settles, then leaves the band at 30 us and is back at 31.1 us
* bench: benches/startup.sp
* expect: startup_us = 26.095 tol 0.005
* expect: peak_vout_v = 0.98 tol 0.0005
* expect: min_vout_v = -0.03 tol 0.0005
vvin VIN 0 1.2
ven EN 0 pwl(0 0 5u 0 5.01u 1.2)
vwave VOUT 0 pwl(0 -0.01 1u -0.01 2u -0.03 3u 0 5u 0 8u 0.92 10u 0.9 29u 0.9 30u 0.98 32u 0.9)
