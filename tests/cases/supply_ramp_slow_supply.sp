* supply_ramp deck on a supply that is still rising at the reading
* bench: benches/supply_ramp.sp
* absent: vout_v
vvin VIN 0 pwl(0 0 2m 1.2)
vwave VOUT 0 pwl(0 0 1m 0.9)
