* enable_cycle deck on a stand-in output that falls to -20 mV while EN is low for 1 us and
* peaks at 0.93 V after the 100 ns pulse; a 1.0 V spike before the first pulse must be ignored
* bench: benches/enable_cycle.sp
* expect: peak_vout_v = 0.93 tol 0.0005
* expect: min_vout_v = -0.02 tol 0.0005
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 0.5u 0.9 0.6u 1.0 0.7u 0.9 8u 0.9 8.1u 0.85 9u 0.93 10u 0.9 14u 0.9 14.5u -0.02 15u 0.5 16u 0.9)
