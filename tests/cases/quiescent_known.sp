* quiescent deck on 30 uA steady supply current after 100 uA that stops at 20 us
* bench: benches/quiescent.sp
* expect: iq_ua = 30 tol 0.05
vvin VIN 0 1.2
rsupply VIN 0 40k
iwarmup VIN 0 pwl(0 100u 19u 100u 20u 0)
vwave VOUT 0 0.9
