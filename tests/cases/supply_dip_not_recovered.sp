* supply_dip deck on an output that follows VIN and stays 100 mV high after the return
* bench: benches/supply_dip.sp
* absent: peak_vout_v
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 8u 0.9 9u 1.0 20u 1.0)
