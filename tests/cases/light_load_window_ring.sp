* light_load deck on a stand-in output that rings 3 mV peak to peak in its last 200 ns only
* bench: benches/light_load.sp
* expect: window_ripple_mv = 3 tol 0.01
* expect: ripple_mv = 3 tol 0.01
* expect: deviation_mv = 1.5 tol 0.01
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 20.1u 0.9 20.125u 0.9015 20.175u 0.8985 20.225u 0.9015 20.25u 0.9)
