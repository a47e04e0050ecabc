* didcot_rail RANGE falling and rising under load
.include spice/didcot_rail.spice
.param vdd=1.2 iload=2m cload=100p resistive=0

vvin VIN 0 {vdd}
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ven en_drive 0 {vdd}
ren en_drive EN 1k

* RANGE falls at 2 us and rises at 12 us
vrange range_drive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 12u 0 12.01u {vdd})
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

* a current sink with compliance, or a resistor that takes iload at 0.9 V
bload VOUT 0 i={iload}*((1-resistive)*tanh(v(VOUT)/0.1) + resistive*v(VOUT)/0.9)
cload VOUT 0 {cload}

* A 1 uA kick and 50 ps steps over the last 250 ns before RANGE rises and at the end. The run
* ends in the state it starts from, so the first level is judged on the coarse steps alone.
vkick kick 0 pwl(0 0 11.75u 0 11.76u 1u 12u 1u 12.01u 0 21.75u 0 21.76u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 11.74u 0 11.75u 1 12u 1 12.01u 0 21.74u 0 21.75u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(VOUT) i(vvin)

* 25 ns steps at most: with 50 ns the ATPS's switch-off at the end of the falling ramp did not
* converge at fast, 85 C, 1 mA, 100 pF
tran 10n 22u 0 25n
let run_end = time[length(time) - 1]

* levels before each edge and at the end
let supply_current = 0
meas tran supply_current avg i(vvin) from=1.5u to=2u
meas tran full_level avg v(VOUT) from=1.5u to=2u
meas tran economy_level avg v(VOUT) from=11.8u to=12u
meas tran final_level avg v(VOUT) from=21.8u to=22u
let worst_error = abs(full_level - 0.9)
let worst_ripple = 0
foreach stop 12u 22u
  let start = $stop - 200n
  meas tran window_max max v(VOUT) from=$&start to=$stop
  meas tran window_min min v(VOUT) from=$&start to=$stop
  let worst_error = max(worst_error, max(abs(window_max - 0.9), abs(window_min - 0.9)))
  let worst_ripple = max(worst_ripple, window_max - window_min)
end

* band over the whole run from the first level on
meas tran run_max max v(VOUT) from=1.5u to=22u
meas tran run_min min v(VOUT) from=1.5u to=22u

* distance from each settled level from 5 us after its edge
meas tran economy_max max v(VOUT) from=7u to=12u
meas tran economy_min min v(VOUT) from=7u to=12u
meas tran full_max max v(VOUT) from=17u to=22u
meas tran full_min min v(VOUT) from=17u to=22u

if run_end gt 21.99u
  let ripple_mv = 1e3 * worst_ripple
  print ripple_mv
  let supply_ua = -1e6 * supply_current
  if worst_error lt 36m and ripple_mv le 2 and supply_ua gt 10
    let deviation_mv = 1e3 * max(run_max - 0.9, 0.9 - run_min)
    let economy_settling = max(economy_max - economy_level, economy_level - economy_min)
    let full_settling = max(full_max - final_level, final_level - full_min)
    let settling_mv = 1e3 * max(economy_settling, full_settling)
    print deviation_mv settling_mv
  end
end
.endc
