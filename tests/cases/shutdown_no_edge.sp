* shutdown deck with EN held high
* bench: benches/shutdown.sp
* absent: peak_vout_v
* absent: off_vout_v
vvin VIN 0 1.2
rsupply VIN 0 40k
ven EN 0 1.2
vwave VOUT 0 0.9
