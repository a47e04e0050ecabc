* function deck whose transient stops at 45 us, on its way to the second window
* bench: benches/function.sp
* absent: vout_error_mv
* absent: ripple_mv
vvin VIN 0 pwl(0 0 10u 1.2)
vwave VOUT 0 pwl(0 0 12u 0 14u 0.9)
* this node has no solution after 45 us, so the transient aborts there
bgarble garble 0 i=v(garble)*v(garble)+u(time-45u)
rgarble garble 0 1
