* didcot_rail output voltage at the operating point and after 5 us
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=0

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

.options method=gear reltol=1e-4

.control
set num_threads=1

op
set op_plot = $curplot

tran 10n 5u
let vout_op = {$op_plot}.v(VOUT)
let supply = -{$op_plot}.i(vvin)
let vout_end = v(VOUT)[length(v(VOUT)) - 1]
if abs(vout_op - 0.9) le 0.036 and supply gt 10u
  if abs(vout_end - vout_op) le 2m
    let vout_v = vout_end
    print vout_v
  end
  let ea_out_v = {$op_plot}.v(xdut.xbody.xcore.ea_out)
  let tail_v = {$op_plot}.v(xdut.xbody.xcore.xea.tail)
  * the input device is taken as in weak inversion, where 0.1 V of drain-source voltage saturates it
  let ea_margin_v = tail_v - ea_out_v - 0.1
  print ea_out_v tail_v ea_margin_v
end
.endc
