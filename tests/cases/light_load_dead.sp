* light_load deck on a macro that draws no supply current
* bench: benches/light_load.sp
* absent: ripple_mv
* absent: deviation_mv
vvin VIN 0 1.2
rsupply VIN 0 1meg
vwave VOUT 0 pwl(0 0.9 20.25u 0.9)
