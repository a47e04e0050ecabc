* didcot_rail supply rejection at 100 kHz
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=10m cload=100p

vvin VIN 0 {vdd} ac 1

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

.options method=gear reltol=1e-4

.control
set num_threads=1

op
let vout_dc = v(VOUT)
let supply = -i(vvin)
if abs(vout_dc - 0.9) le 0.036 and supply gt 10u
  ac lin 1 100k 100k
  let psr_100k_db = db(v(VOUT)/v(VIN))
  print psr_100k_db
end
.endc
