* range_change deck on an output that rings at 100 MHz with 3 mV of amplitude throughout
* bench: benches/range_change.sp
* absent: deviation_mv
* absent: settling_mv
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 sin(0.9 3m 100meg)
.options maxstep=1n
