* load_step deck on a stand-in output with a 60 mV dip and a 40 mV bump around a 10 mV load drop
* bench: benches/load_step.sp
* expect: undershoot_mv = 60 tol 0.1
* expect: overshoot_mv = 40 tol 0.1
vvin VIN 0 1.2
rsupply VIN 0 12k
* the glitch at 5 us lies before the step and must be ignored
vwave VOUT 0 pwl(0 0.9 4u 0.9 5u 0.7 6u 0.9 15u 0.9 16u 0.84 20u 0.89 35u 0.89 36u 0.93 40u 0.9)
