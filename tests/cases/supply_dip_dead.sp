* supply_dip deck on an output that never came up
* bench: benches/supply_dip.sp
* absent: peak_vout_v
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0 20u 0)
