* push-pull stage and ATPS driven at DRIVE, pass cell into a held VOUT
.include spice/didcot_rail.spice
.param vdd=1.2 start=0.44 swing=0.1

vvin VIN 0 {vdd}
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {vdd}
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT SLAVE_OUT MASTER_OUT SENSE VREF EN RANGE EA_OUT DRIVE didcot_rail_split
vout VOUT 0 0.9
vsense SENSE 0 0.9
vslave SLAVE_OUT VOUT 0
vmaster MASTER_OUT VOUT 0

* the step starts 1 us in, with a 10 ns edge
vdrive DRIVE 0 pwl(0 {start} 1u {start} 1.01u {start - swing})

.options method=gear reltol=1e-4

.control
set num_threads=1

* DRIVE at the light level, from the operating point
let rest = 0.44
let top = rest + 0.005
let bottom = rest - 0.2
let on = rest - 0.06

* static map of both gates against DRIVE
dc vdrive $&top $&bottom -0.0025
wrdata static.txt v(xdut.gate_slave) v(xdut.gate_master) i(vslave) i(vmaster)

* slave gate pole: 5 mV from the light level
alterparam start=$&rest
alterparam swing=0.005
reset
tran 0.5n 1.6u 0 1n
wrdata slave_pole.txt v(xdut.gate_slave)

* master gate pole: 5 mV with the master carrying a few mA
alterparam start=$&on
reset
tran 0.5n 3u 0 1n
wrdata master_pole.txt v(xdut.gate_master)

* slews: 100 mV from the light level
alterparam start=$&rest
alterparam swing=0.1
reset
tran 0.5n 3u 0 1n
wrdata slew.txt v(xdut.gate_slave) v(xdut.gate_master)
.endc
