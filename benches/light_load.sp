* didcot_rail at light load, 20 us from the operating point after a small load kick
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=0 cload=100p

vvin VIN 0 {vdd}

* reference and control levels
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
cref VREF 0 10p
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {range_pin*vdd}
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail
bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* a 20 uA, 1 us kick, then the usual 1 uA kick 50 ns before 50 ps steps over the last 250 ns
vkick kick 0 pwl(0 0 6u 0 6.01u 20u 7u 20u 7.01u 0 20u 0 20.01u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 19.99u 0 20u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1

op
set op_plot = $curplot

* 10 ns steps resolve a limit cycle of a few microseconds; the window holds 50 ps
save v(VOUT)
tran 10n 20.25u 0 10n
let run_end = time[length(time) - 1]
let vout_op = {$op_plot}.v(VOUT)
let supply = -{$op_plot}.i(vvin)

* the last 5 us, coarse part and window together
meas tran late_max max v(VOUT) from=15.25u to=20.25u
meas tran late_min min v(VOUT) from=15.25u to=20.25u
meas tran window_max max v(VOUT) from=20.05u to=20.25u
meas tran window_min min v(VOUT) from=20.05u to=20.25u

if supply gt 10u and run_end gt 20.24u
  let ripple_mv = 1e3 * (late_max - late_min)
  let window_ripple_mv = 1e3 * (window_max - window_min)
  let deviation_mv = 1e3 * max(late_max - 0.9, 0.9 - late_min)
  let vout_max_v = late_max
  let vout_min_v = late_min
  print ripple_mv deviation_mv window_ripple_mv vout_max_v vout_min_v vout_op
end
.endc
