* range_change deck on an output that never came up
* bench: benches/range_change.sp
* absent: deviation_mv
* absent: settling_mv
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0 22u 0)
