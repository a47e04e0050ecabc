* range_change deck on a stand-in output that dips 20 mV after RANGE falls and settles at 0.895 V,
* sits 6 mV off that level 6 us after the edge, bumps 25 mV after RANGE rises and is 3 mV off 6 us later
* bench: benches/range_change.sp
* expect: deviation_mv = 25 tol 0.1
* expect: settling_mv = 6 tol 0.1
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 2u 0.9 3u 0.88 4u 0.895 8u 0.901 9u 0.895 12u 0.895 13u 0.925 14u 0.9 18u 0.897 19u 0.9)
