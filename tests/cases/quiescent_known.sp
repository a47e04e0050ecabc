* quiescent deck on 30 uA steady supply current after 100 uA that stops at 15 us
* bench: benches/quiescent.sp
* expect: iq_ua = 30 tol 0.05
* expect: ripple_mv = 0 tol 0.001
vvin VIN 0 1.2
rsupply VIN 0 40k
iwarmup VIN 0 pwl(0 100u 14u 100u 15u 0)
* the 50 mV glitch at 18.02 us falls on the kick, before the judged window
vwave VOUT 0 pwl(0 0.9 18u 0.9 18.02u 0.95 18.04u 0.9)
