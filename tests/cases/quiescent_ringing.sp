* quiescent deck on an output that rings 3 mV peak to peak at the reading
* bench: benches/quiescent.sp
* absent: iq_ua
* expect: ripple_mv = 3 tol 0.01
vvin VIN 0 1.2
rsupply VIN 0 40k
vwave VOUT 0 pwl(0 0.9 18.05u 0.9 18.075u 0.9015 18.125u 0.8985 18.175u 0.9015 18.225u 0.8985 18.25u 0.9)
