* quiescent deck on an output stuck at 0 V
* bench: benches/quiescent.sp
* absent: iq_ua
vvin VIN 0 1.2
rsupply VIN 0 40k
vwave VOUT 0 0
