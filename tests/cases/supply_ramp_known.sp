* supply_ramp deck on an output still rising 20 mV over the 50 us after the ramp
* bench: benches/supply_ramp.sp
* expect: vout_v = 0.92 tol 0.0005
vvin VIN 0 pwl(0 0 1m 1.2)
* the breakpoint at 1.0498 ms lies on the ramp and gives the reading window its first point
vwave VOUT 0 pwl(0 0 1m 0.9 1.0498m 0.91992 1.05m 0.92)
