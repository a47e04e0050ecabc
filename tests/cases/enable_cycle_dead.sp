* enable_cycle deck on an output that never came up
* bench: benches/enable_cycle.sp
* absent: peak_vout_v
* absent: min_vout_v
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0 47u 0)
