* shutdown deck with the larger kick second
* bench: benches/shutdown.sp
* expect: peak_vout_v = 1.02 tol 0.0005
* expect: off_vout_v = 0 tol 0.0005
vvin VIN 0 1.2
rsupply VIN 0 40k
ven EN 0 pwl(0 1.2 10u 1.2 10.01u 0)
vwave VOUT 0 pwl(0 0.9 10u 0.9 10.5u 0.95 12u 0.9 15u 1.02 20u 0)
