* error amplifier slewing EA_OUT over Cm: FB stepped 100 mV across VREF, VOUT held
.include spice/didcot_rail.spice
.param vdd=1.2

vvin VIN 0 {vdd}
vref VREF 0 0.5
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {vdd}
rrange RANGE_SOURCE RANGE 1k
vout VOUT 0 0.9
vsense SENSE 0 0.9

* FB from a source, so the loop is open and EA_OUT starts at its lower rail
vfb FB 0 pwl(0 0.4 1u 0.4 1.01u 0.6)
xbias VIN 0 EN IBIAS_EA IBIAS_PP IBIAS_ATPS didcot_bias
xcore VIN 0 VOUT VREF FB GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE EA_OUT EA_OUT didcot_core
xpass VIN 0 VOUT VOUT SENSE FB_DIVIDER GATE_SLAVE GATE_MASTER didcot_pass

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 6u 0 2n
wrdata slew.txt v(EA_OUT)
.endc
