* overload deck on an output that never came up
* bench: benches/overload.sp
* absent: release_deviation_mv
* absent: recovery_deviation_mv
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0 20u 0)
