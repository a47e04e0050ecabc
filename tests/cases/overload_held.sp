* overload deck on an output that stays at 0.6 V after the overload ends
* bench: benches/overload.sp
* absent: release_deviation_mv
* absent: recovery_deviation_mv
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 2u 0.9 3u 0.6 20u 0.6)
