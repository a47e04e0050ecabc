* handover deck on a stand-in without the master current probe
* bench: benches/handover.sp
* absent: handover_ma
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 {vdd}
rsupply VIN 0 10k
vhold VOUT 0 0.9
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)
bmaster VIN VOUT i=0.2*v(LOAD)
