* ringing deck on a correct output level but only 5 uA drawn from VIN
* bench: benches/ringing.sp
* absent: ringing_mv
vvin VIN 0 1.2
rsupply VIN 0 240k
vwave VOUT 0 0.9
