* range_change deck with the larger excursion after RANGE rises and the larger late error after it falls
* bench: benches/range_change.sp
* expect: deviation_mv = 30 tol 0.1
* expect: settling_mv = 7 tol 0.1
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 2u 0.9 3u 0.88 4u 0.9 8u 0.907 9u 0.9 12u 0.9 13u 0.93 14u 0.9 18u 0.896 19u 0.9)
