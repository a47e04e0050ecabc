* ringing deck on a regulator held off, with VOUT at 0 V
* bench: benches/ringing.sp
* absent: ringing_mv
* absent: response_mv
vvin VIN 0 1.2
rsupply VIN 0 40k
vwave VOUT 0 0
