* didcot_bias supply ramp with EN tied to VIN
.include build/netlist/didcot_bias.spice
.param vdd=1.2

VIN vin 0 pwl(0 0 1m {vdd})
XDUT vin 0 vin ibias_ea ibias_pp ibias_atps didcot_bias

* receiving pmos diodes
VSENSE_EA diode_ea ibias_ea 0
XLOAD_EA diode_ea diode_ea vin vin sg13_lv_pmos w=2u l=2u ng=1 m=1
VSENSE_PP diode_pp ibias_pp 0
XLOAD_PP diode_pp diode_pp vin vin sg13_lv_pmos w=2u l=2u ng=1 m=1
VSENSE_ATPS diode_atps ibias_atps 0
XLOAD_ATPS diode_atps diode_atps vin vin sg13_lv_pmos w=2u l=2u ng=1 m=1

.control
set num_threads=1
option method=gear reltol=1e-4

tran 1u 1.1m
meas tran end_ea find i(vsense_ea) at=1.1m
meas tran end_pp find i(vsense_pp) at=1.1m
meas tran end_atps find i(vsense_atps) at=1.1m
let ramp_ibias_ea_ua = 1e6 * end_ea
let ramp_ibias_pp_ua = 1e6 * end_pp
let ramp_ibias_atps_ua = 1e6 * end_atps
print ramp_ibias_ea_ua ramp_ibias_pp_ua ramp_ibias_atps_ua
.endc
