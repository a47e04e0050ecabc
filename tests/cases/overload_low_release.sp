* overload deck with the output still 180 mV low at the end of the release edge and 10 mV high 6 us later
* bench: benches/overload.sp
* expect: release_deviation_mv = 180 tol 0.1
* expect: recovery_deviation_mv = 10 tol 0.1
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 2u 0.9 3u 0.5 8u 0.5 9u 0.72 10u 0.9 15u 0.91 16u 0.9)
