* function deck on a stand-in that rings 3 mV peak to peak at 0.1 mA and 1 mV at 20 mA
* bench: benches/function.sp
* expect: ripple_mv = 3 tol 0.01
* expect: vout_error_mv = 1.5 tol 0.01
vvin VIN 0 pwl(0 0 10u 1.2)
vwave VOUT 0 pwl(0 0 12u 0 14u 0.9 39.8u 0.9 39.825u 0.9015 39.875u 0.8985 39.925u 0.9015 39.975u 0.8985 40u 0.9
+ 79.8u 0.9 79.825u 0.9005 79.875u 0.8995 79.925u 0.9005 79.975u 0.8995 80u 0.9)
