* shutdown deck on an output at 0.5 V before EN falls
* bench: benches/shutdown.sp
* absent: peak_vout_v
* absent: off_vout_v
vvin VIN 0 1.2
rsupply VIN 0 40k
ven EN 0 pwl(0 1.2 10u 1.2 10.01u 0)
vwave VOUT 0 pwl(0 0.5 10u 0.5 20u 0)
