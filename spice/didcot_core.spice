* didcot_core: error amplifier, push-pull stage, ATPS and Miller capacitors
.include ../build/netlist/didcot_error_amp.spice
.include ../build/netlist/didcot_push_pull.spice
.include ../build/netlist/didcot_atps.spice

.subckt didcot_core VIN VSS VOUT VREF FB GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE
xbody VIN VSS VOUT VREF FB GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE EA_OUT EA_OUT didcot_core_split
.ends

* EA_OUT on two ports: the error amplifier and the Miller capacitor on EA_OUT, the inputs of the
* push-pull stage and the ATPS on DRIVE, so the loop-gain bench can break every loop at one wire
.subckt didcot_core_split VIN VSS VOUT VREF FB GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE EA_OUT DRIVE
xea VIN VSS FB VREF EA_OUT IBIAS_EA EN didcot_error_amp
xpp VIN VSS DRIVE GATE_SLAVE IBIAS_PP EN RANGE didcot_push_pull
xatps VIN VSS DRIVE GATE_MASTER IBIAS_ATPS EN RANGE didcot_atps

* 8.1 pF sets 0.8 MHz unity gain with 77 uS of input gm; top plate on the high-impedance node
xcm EA_OUT VOUT cap_cmim w=73.5u l=73.5u m=1

* 2 pF across the master damps the master path above handover; 4 pF cost 5 to 10 mA
xcmaster GATE_MASTER VOUT cap_cmim w=36.5u l=36.5u m=1
.ends
