* didcot_rail model: supply rejection from 1 kHz to 100 MHz
.include model.spice
.param vdd=1.2 iload=10m cload=100p

vvin VIN 0 {vdd} ac 1
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
cref VREF 0 10p
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {vdd}
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail
bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

.control
set num_threads=1
op
let vout_dc = v(VOUT)
print vout_dc
ac dec 20 1k 100meg
let psr_db = db(v(VOUT)/v(VIN))
wrdata psr.txt psr_db
.endc
.end
