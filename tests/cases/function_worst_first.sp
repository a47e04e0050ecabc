* function deck with the largest error, a low one, in the first window
* bench: benches/function.sp
* expect: vout_error_mv = 30 tol 0.1
vvin VIN 0 pwl(0 0 10u 1.2)
vwave VOUT 0 pwl(0 0 12u 0 14u 0.87 40u 0.87 42u 0.91 52u 0.91 58u 0.885 68u 0.885 70u 0.92)
