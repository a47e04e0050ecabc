* shutdown deck on an output kicked to 1 V at EN falling, then 0.97 V, ending at 10 mV
* bench: benches/shutdown.sp
* expect: peak_vout_v = 1.0 tol 0.0005
* expect: off_vout_v = 0.01 tol 0.0005
vvin VIN 0 1.2
rsupply VIN 0 40k
ven EN 0 pwl(0 1.2 10u 1.2 10.01u 0)
* the bumps at 5 us and 30.6 us lie outside the 20 us window after the edge
vwave VOUT 0 pwl(0 0.9 4u 0.9 5u 1.05 6u 0.9 10u 0.9 10.5u 1.0 12u 0.95 13u 0.97 20u 0.05 30.3u 0.02 30.6u 1.1 30.8u 0.02 31u 0.01)
