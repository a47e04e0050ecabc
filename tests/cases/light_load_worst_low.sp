* light_load deck on a stand-in output 30 mV low and then 10 mV high
* bench: benches/light_load.sp
* expect: deviation_mv = 30 tol 0.1
* expect: ripple_mv = 40 tol 0.1
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 16u 0.87 17u 0.9 18u 0.91 19u 0.9)
