* ringing deck on a stand-in that dips 20 mV at the pulse, rings 40 mV after it and 3 mV in the late window
* bench: benches/ringing.sp
* expect: ringing_mv = 3 tol 0.01
* expect: response_mv = 20 tol 0.01
vvin VIN 0 1.2
rsupply VIN 0 40k
* the 40 mV ring at 1.3 us ends before the late window and must not count there
vwave VOUT 0 pwl(0 0.9 210n 0.9 260n 0.88 400n 0.9 1.3u 0.9 1.325u 0.92 1.375u 0.88 1.425u 0.92 1.475u 0.9
+ 1.52u 0.9 1.545u 0.9015 1.595u 0.8985 1.645u 0.9015 1.695u 0.8985 1.72u 0.9)
