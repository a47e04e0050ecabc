* shutdown deck on an output that rings 6 mV peak to peak before EN falls
* bench: benches/shutdown.sp
* absent: peak_vout_v
* absent: off_vout_v
* expect: ripple_mv = 6 tol 0.01
vvin VIN 0 1.2
rsupply VIN 0 40k
ven EN 0 pwl(0 1.2 10u 1.2 10.01u 0)
vwave VOUT 0 pwl(0 0.9 9.8u 0.9 9.825u 0.903 9.875u 0.897 9.925u 0.903 9.975u 0.897 10u 0.9 10.5u 0.5 31u 0.01)
