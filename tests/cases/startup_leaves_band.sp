* startup deck on an output that settles and then sags out of the band at the end
* bench: benches/startup.sp
* absent: startup_us
vvin VIN 0 1.2
ven EN 0 pwl(0 0 5u 0 5.01u 1.2)
vwave VOUT 0 pwl(0 0 5u 0 8u 0.9 55u 0.9 58u 0.8)
