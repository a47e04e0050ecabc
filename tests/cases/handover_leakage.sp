* handover deck on a stand-in whose master leaks 1 uA and takes a fifth of the load above 1 mA, so 10 % at 1.99 mA
* bench: benches/handover.sp
* expect: handover_ma = 1.99 tol 0.002
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 {vdd}
rsupply VIN 0 10k
vhold VOUT 0 0.9
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)
vmaster MASTER_OUT VOUT 0
bmaster VIN MASTER_OUT i=1u + (v(LOAD) > 1m ? 0.2*(v(LOAD)-1m) : 0)
