* didcot_rail output voltage at the operating point and after 5 us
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

* a 1 uA kick and 50 ps steps over the last 250 ns
vkick kick 0 pwl(0 0 4.75u 0 4.76u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 4.74u 0 4.75u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1

op
set op_plot = $curplot

save v(VOUT)
tran 10n 5u 0 100n
let run_end = time[length(time) - 1]
let vout_op = {$op_plot}.v(VOUT)
let supply = -{$op_plot}.i(vvin)

* the level over the last 200 ns, after the kick has passed
meas tran window_level avg v(VOUT) from=4.8u to=5u
meas tran window_max max v(VOUT) from=4.8u to=5u
meas tran window_min min v(VOUT) from=4.8u to=5u

if abs(vout_op - 0.9) le 0.036 and supply gt 10u and run_end gt 4.99u
  let ripple_mv = 1e3 * (window_max - window_min)
  print ripple_mv
  if abs(window_level - vout_op) le 2m and ripple_mv le 2
    let vout_v = window_level
    print vout_v
  end
  let ea_out_v = {$op_plot}.v(xdut.ea_out)
  * the rows simulate the core from its extraction, which names the tail xea_tail
  let tail_v = {$op_plot}.v(xdut.xbody.xcore.xea_tail)
  * the input device is taken as in weak inversion, where 0.1 V of drain-source voltage saturates it
  let ea_margin_v = tail_v - ea_out_v - 0.1
  print ea_out_v tail_v ea_margin_v
end
.endc
