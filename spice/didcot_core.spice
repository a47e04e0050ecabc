* didcot_core: error amplifier, push-pull stage, ATPS and Miller capacitors
.include ../build/netlist/didcot_error_amp.spice
.include ../build/netlist/didcot_push_pull.spice
.include ../build/netlist/didcot_atps.spice

.subckt didcot_core VIN VSS VOUT VREF FB GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE
xea VIN VSS FB VREF EA_OUT IBIAS_EA EN didcot_error_amp
xpp VIN VSS EA_OUT GATE_SLAVE IBIAS_PP EN didcot_push_pull
xatps VIN VSS EA_OUT GATE_MASTER IBIAS_ATPS EN RANGE didcot_atps

* 4.1 pF sets 1.9 MHz unity gain with 77 uS of input gm; top plate on the high-impedance node
xcm EA_OUT VOUT cap_cmim w=52u l=52u m=1

* 2 pF across the master damps the Miller loop through the ATPS above handover
xcmaster GATE_MASTER VOUT cap_cmim w=36.5u l=36.5u m=1
.ends
