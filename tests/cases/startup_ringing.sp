* startup deck on an output that rings 4 mV peak to peak at the end of the run
* bench: benches/startup.sp
* absent: startup_us
* expect: ripple_mv = 4 tol 0.01
* expect: peak_vout_v = 0.902 tol 0.0001
vvin VIN 0 1.2
ven EN 0 pwl(0 0 5u 0 5.01u 1.2)
vwave VOUT 0 pwl(0 0 5u 0 8u 0.9 59.8u 0.9 59.825u 0.902 59.875u 0.898 59.925u 0.902 59.975u 0.898 60u 0.9)
