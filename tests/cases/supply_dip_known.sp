* supply_dip deck on a stand-in output that sags to 0.7 V in the dip and peaks at 0.95 V on the return;
* the sag is before the return and is not a peak
* bench: benches/supply_dip.sp
* expect: peak_vout_v = 0.95 tol 0.0005
vvin VIN 0 1.2
rsupply VIN 0 12k
vwave VOUT 0 pwl(0 0.9 2u 0.9 2.5u 0.96 3u 0.7 8u 0.7 9u 0.95 10u 0.9)
