* quiescent deck with a correct output level but only 5 uA drawn from VIN
* bench: benches/quiescent.sp
* absent: iq_ua
vvin VIN 0 1.2
rsupply VIN 0 240k
vwave VOUT 0 0.9
