* enable_cycle deck on an output that comes back 50 mV low after the 20 us pulse
* bench: benches/enable_cycle.sp
* absent: peak_vout_v
* absent: min_vout_v
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 21u 0.9 22u 0 41u 0 42u 0.85 47u 0.85)
