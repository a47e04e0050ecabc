* didcot_rail operating point at the load step's light level and with no load
.include spice/didcot_rail.spice
.param vdd=1.2 iload=0.1m

vvin VIN 0 {vdd}
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {vdd}
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT VOUT VOUT VOUT VREF EN RANGE EA_OUT EA_OUT didcot_rail_split
bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let rest_v = v(EA_OUT)
let light_vout_v = v(VOUT)
print rest_v light_vout_v
alterparam iload=0
reset
op
let quiescent_ua = -1e6 * i(vvin)
let idle_vout_v = v(VOUT)
print quiescent_ua idle_vout_v
.endc
