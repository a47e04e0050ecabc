* load_step deck with a correct output level but only 2 uA drawn from VIN
* bench: benches/load_step.sp
* absent: undershoot_mv
* absent: overshoot_mv
vvin VIN 0 1.2
rsupply VIN 0 600k
vwave VOUT 0 pwl(0 0.9 15u 0.9 16u 0.84 20u 0.89 35u 0.89 36u 0.93 40u 0.9)
