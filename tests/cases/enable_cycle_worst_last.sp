* enable_cycle deck with a lower peak after the 20 ns pulse and the higher one after the 20 us pulse
* bench: benches/enable_cycle.sp
* expect: peak_vout_v = 0.95 tol 0.0005
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 2u 0.9 2.5u 0.92 3u 0.9 21u 0.9 22u 0 41u 0 42u 0.95 43u 0.9)
