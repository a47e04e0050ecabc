* didcot_rail: the macro, with estimated wire loads
.include ../build/netlist/didcot_core.spice
.include ../build/netlist/didcot_bias.spice
.include ../build/netlist/didcot_pass.spice

* pass-device drains on their own ports, so the loop-gain and handover benches can probe them
.subckt didcot_rail_split VIN VSS VOUT SLAVE_OUT MASTER_OUT SENSE VREF EN RANGE EA_OUT DRIVE
xbias VIN VSS EN IBIAS_EA IBIAS_PP IBIAS_ATPS didcot_bias
xcore VIN VSS VOUT VREF FB GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE EA_OUT DRIVE didcot_core
xpass VIN VSS SLAVE_OUT MASTER_OUT SENSE FB GATE_SLAVE GATE_MASTER didcot_pass

* estimated loads of the routes from the core to the pass cell
xwire_slave GATE_SLAVE VSS cparasitic c=30f
xwire_master GATE_MASTER VSS cparasitic c=60f
xwire_fb FB VSS cparasitic c=20f
xwire_vout VOUT VSS cparasitic c=200f
.ends

.subckt didcot_rail VIN VSS VOUT SENSE VREF EN RANGE
xbody VIN VSS VOUT VOUT VOUT SENSE VREF EN RANGE EA_OUT EA_OUT didcot_rail_split
.ends
