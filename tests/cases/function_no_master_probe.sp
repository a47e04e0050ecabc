* function deck on a stand-in without the master gate net
* bench: benches/function.sp
* expect: vout_error_mv = 0 tol 0.1
* absent: gate_master_01_v
* absent: gate_master_10_v
vvin VIN 0 pwl(0 0 10u 1.2)
vwave VOUT 0 pwl(0 0 12u 0 14u 0.9)
