* pass cell: drain current against source-gate voltage, drains at VOUT's level and 50 mV lower
.include spice/didcot_rail.spice
.param vdd=1.2 drain=0.9

vvin VIN 0 {vdd}
vslave SLAVE_OUT 0 {drain}
vmaster MASTER_OUT 0 {drain}
vsense SENSE 0 0.9
vgate_slave GATE_SLAVE 0 {vdd}
vgate_master GATE_MASTER 0 {vdd}
xpass VIN 0 SLAVE_OUT MASTER_OUT SENSE FB GATE_SLAVE GATE_MASTER didcot_pass

.control
set num_threads=1
dc vgate_slave 1.32 0.1 -0.005
wrdata slave.txt i(vslave)
dc vgate_master 1.32 0.1 -0.005
wrdata master.txt i(vmaster)
alterparam drain=0.85
reset
dc vgate_master 1.32 0.1 -0.005
wrdata master_low_drain.txt i(vmaster)
.endc
