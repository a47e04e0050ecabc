* handover deck on a stand-in whose master leaks 2 uA and takes 28 % of the load, so 10 % before the first step
* bench: benches/handover.sp
* expect: handover_ma = 0.05 tol 0.001
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 {vdd}
rsupply VIN 0 10k
vhold VOUT 0 0.9
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)
vmaster MASTER_OUT VOUT 0
bmaster VIN MASTER_OUT i=2u + 0.28*v(LOAD)
