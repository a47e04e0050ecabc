* didcot_bias enable start-up, off current and operating point
.include build/netlist/didcot_bias.spice
.param vdd=1.2

VIN vin 0 {vdd}
VEN en_drive 0 pulse(0 {vdd} 1u 10n 10n 1 2)
* vhold is raised to vdd for the final operating point
VHOLD en_source en_drive 0
REN en_source en 1k
XDUT vin 0 en ibias_ea ibias_pp ibias_atps didcot_bias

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

* enable at 1 us
tran 5n 20u
meas tran supply_off avg i(vin) from=0.5u to=0.95u
meas tran end_ea find i(vsense_ea) at=20u
meas tran end_pp find i(vsense_pp) at=20u
meas tran end_atps find i(vsense_atps) at=20u
let off_current_na = -1e9 * supply_off
let ibias_ea_ua = 1e6 * end_ea
let ibias_pp_ua = 1e6 * end_pp
let ibias_atps_ua = 1e6 * end_atps

* settle times are preset to 1 s because a measure that finds no crossing keeps its old value
let settle_ea = 1
let settle_pp = 1
let settle_atps = 1
let error_ea = abs(i(vsense_ea) / end_ea - 1)
let error_pp = abs(i(vsense_pp) / end_pp - 1)
let error_atps = abs(i(vsense_atps) / end_atps - 1)
meas tran settle_ea when error_ea=0.05 cross=last
meas tran settle_pp when error_pp=0.05 cross=last
meas tran settle_atps when error_atps=0.05 cross=last
let settle_last = settle_ea
if settle_pp > settle_last
  let settle_last = settle_pp
end
if settle_atps > settle_last
  let settle_last = settle_atps
end
let startup_us = 1e6 * (settle_last - 1u)

* a dead bias also settles within 5 % of its own end value, so below 0.1 ua the start-up is reported as failed
let end_least = end_ea
if end_pp < end_least
  let end_least = end_pp
end
if end_atps < end_least
  let end_least = end_atps
end
if end_least < 0.1u
  let startup_us = 1e6
end
print ibias_ea_ua ibias_pp_ua ibias_atps_ua startup_us off_current_na

* operating point with EN held high
let vdd_level = vecmax(v(vin))
alter vhold dc = $&vdd_level
op
let op_ibias_ea_ua = 1e6 * i(vsense_ea)
let op_ibias_pp_ua = 1e6 * i(vsense_pp)
let op_ibias_atps_ua = 1e6 * i(vsense_atps)
let op_cell_ua = -1e6 * (i(vin) + i(vsense_ea) + i(vsense_pp) + i(vsense_atps))
print op_ibias_ea_ua op_ibias_pp_ua op_ibias_atps_ua op_cell_ua
.endc
