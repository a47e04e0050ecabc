* function deck with the largest error, a high one, in the last window
* bench: benches/function.sp
* expect: vout_error_mv = 25 tol 0.1
vvin VIN 0 pwl(0 0 10u 1.2)
vwave VOUT 0 pwl(0 0 12u 0 14u 0.89 40u 0.89 42u 0.88 52u 0.88 58u 0.91 68u 0.91 70u 0.89 78u 0.89 80u 0.925)
