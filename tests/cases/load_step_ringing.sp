* load_step deck on a stand-in that rings 5 mV peak to peak at 10 mA, so that level has not settled
* bench: benches/load_step.sp
* absent: undershoot_mv
* absent: overshoot_mv
* expect: ripple_mv = 5 tol 0.01
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 15u 0.9 16u 0.84 20u 0.89 34.8u 0.89 34.825u 0.8925 34.875u 0.8875 34.925u 0.8925 34.975u 0.8875
+ 35u 0.89 36u 0.93 40u 0.9)
