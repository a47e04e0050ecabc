* handover deck on a stand-in that hands over at 0.5 mA and whose sweep aborts at 1.52 mA
* bench: benches/handover.sp
* absent: handover_ma
.param vdd=1.2 range_pin=1 cload=0
vvin VIN 0 {vdd}
rsupply VIN 0 10k
vhold VOUT 0 0.9
vload LOAD 0 dc 0
bload VOUT 0 i=v(LOAD)
vmaster MASTER_OUT VOUT 0
bmaster VIN MASTER_OUT i=(v(LOAD) > 0.25m ? 0.2*(v(LOAD)-0.25m) : 0)
* this node has no solution above 1.52 mA, so the sweep stops at 1.5 mA
bgarble GARBLE 0 i=v(GARBLE)*v(GARBLE) - (1.52m - v(LOAD))
