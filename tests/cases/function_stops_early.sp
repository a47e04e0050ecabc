* function deck on a stand-in 5 mV off at 0.1 mA and 50 mV off at 2 mA, where the run stops
* bench: benches/function.sp
* expect: vout_error_mv = 50 tol 0.1
* absent: ripple_mv
* absent: gate_master_01_v
vvin VIN 0 pwl(0 0 10u 1.2)
* the 300 mV error at 20 mA is never reached
vwave VOUT 0 pwl(0 0 12u 0 14u 0.905 40u 0.905 42u 0.85 52u 0.85 58u 0.89 68u 0.89 70u 0.6)
