* light_load deck on a stand-in output that swings from 0.95 to 0.87 V in its last 5 us
* bench: benches/light_load.sp
* expect: ripple_mv = 80 tol 0.1
* expect: deviation_mv = 50 tol 0.1
* expect: vout_max_v = 0.95 tol 0.0001
* expect: vout_min_v = 0.87 tol 0.0001
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 16u 0.9 17u 0.95 18u 0.87 19u 0.9)
