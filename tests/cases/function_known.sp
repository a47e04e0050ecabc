* function deck on a stand-in output 5, 10, 20 and 5 mV off in the four settled windows
* bench: benches/function.sp
* expect: vout_error_mv = 20 tol 0.1
* expect: ripple_mv = 0 tol 0.001
* expect: gate_master_01_v = 1.2 tol 0.001
* expect: gate_master_10_v = 0.5 tol 0.001
vvin VIN 0 pwl(0 0 10u 1.2)
* start-up and the spikes at 41, 57 and 69 us lie outside the windows
vwave VOUT 0 pwl(0 0 12u 0 14u 0.95 20u 0.905 40u 0.905 41u 0.6 42u 0.89 52u 0.89 57u 1.1 58u 0.92 68u 0.92 69u 0.7 70u 0.895)

.subckt master_body VIN
vgate gate_master 0 pwl(0 0 10u 1.2 55u 1.2 56u 0.5)
.ends
.subckt master_top VIN
xbody VIN master_body
.ends
xdut VIN master_top
