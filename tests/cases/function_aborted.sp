* function deck whose transient stops at 75 us, before the last window
* bench: benches/function.sp
* absent: vout_error_mv
* absent: gate_master_01_v
vvin VIN 0 pwl(0 0 10u 1.2)
vwave VOUT 0 pwl(0 0 12u 0 14u 0.9)
* this node has no solution after 75 us, so the transient aborts there
bgarble garble 0 i=v(garble)*v(garble)+u(time-75u)
rgarble garble 0 1

.subckt master_body VIN
vgate gate_master 0 1.2
.ends
.subckt master_top VIN
xbody VIN master_body
.ends
xdut VIN master_top
