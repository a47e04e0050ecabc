* light_load deck on a stand-in output that rises to 1 V at 10 us and rests at 0.901 V from 12 us
* bench: benches/light_load.sp
* expect: ripple_mv = 0 tol 0.01
* expect: deviation_mv = 1 tol 0.01
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 9u 0.9 10u 1.0 12u 0.901)
