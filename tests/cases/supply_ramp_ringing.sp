* supply_ramp deck on an output that rings 4 mV peak to peak at the reading
* bench: benches/supply_ramp.sp
* absent: vout_v
* expect: ripple_mv = 4 tol 0.01
vvin VIN 0 pwl(0 0 1m 1.2)
vwave VOUT 0 pwl(0 0 1m 0.9 1.0498m 0.9 1.049825m 0.902 1.049875m 0.898 1.049925m 0.902 1.049975m 0.898 1.05m 0.9)
