* noise deck on the same LC tank without its negative damping: 1 kOhm shunted by 100 nH, 1.476e-3 uVrms at 27 C
* bench: benches/noise.sp
* expect: output_noise_uvrms = 1.476e-3 tol 0.01e-3
* absent: divider_noise_uvrms
.param vdd=1.2 range_pin=0 iload=1m cload=0
vvin VIN 0 dc {vdd}
rq VIN 0 100k
ebias BIAS 0 VIN 0 0.75
ltank BIAS VOUT 100n
ctank VOUT 0 10p
rloss VOUT BIAS 1k

* the kick and the fine window of the deck
vkick kick 0 pwl(0 0 100n 0 110n 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 90n 0 100n 1)
nfine fine fine_step
.model fine_step step_bound bound=50p
