* function deck on a stand-in that rings 1 mV peak to peak at 0.1 mA and 3 mV at 20 mA
* bench: benches/function.sp
* expect: ripple_mv = 3 tol 0.01
* expect: vout_error_mv = 1.5 tol 0.01
vvin VIN 0 pwl(0 0 10u 1.2)
* the 20 mV spike at 67.75 us falls on the kick, before the judged window
vwave VOUT 0 pwl(0 0 12u 0 14u 0.9 39.8u 0.9 39.825u 0.9005 39.875u 0.8995 39.925u 0.9005 39.975u 0.8995 40u 0.9
+ 67.7u 0.9 67.75u 0.92 67.79u 0.9
+ 79.8u 0.9 79.825u 0.9015 79.875u 0.8985 79.925u 0.9015 79.975u 0.8985 80u 0.9)
