* overload deck on a stand-in output at 0.6 V during the overload, 150 mV high just after the
* release and 20 mV low 6 us after it
* bench: benches/overload.sp
* expect: release_deviation_mv = 150 tol 0.1
* expect: recovery_deviation_mv = 20 tol 0.1
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 2u 0.9 3u 0.6 8u 0.6 9u 0.9 9.5u 1.05 10u 0.9 15u 0.88 16u 0.9)
