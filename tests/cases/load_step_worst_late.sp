* load_step deck with the larger dip and bump second in each segment
* bench: benches/load_step.sp
* expect: undershoot_mv = 80 tol 0.1
* expect: overshoot_mv = 90 tol 0.1
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 15u 0.9 16u 0.87 18u 0.9 24u 0.9 25u 0.82 27u 0.9 35u 0.9 36u 0.95 38u 0.9 44u 0.9 45u 0.99 47u 0.9)
