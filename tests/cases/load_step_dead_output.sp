* load_step deck on an output that never came up
* bench: benches/load_step.sp
* absent: undershoot_mv
* absent: overshoot_mv
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0 15u 0 16u -0.01 20u 0)
