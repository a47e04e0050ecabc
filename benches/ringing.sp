* didcot_rail ringing after a small load pulse
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=0 cload=0

vvin VIN 0 {vdd}
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ven en_drive 0 {vdd}
ren en_drive EN 1k
vrange range_drive 0 {range_pin*vdd}
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* 20 uA for 1 us with 10 ns edges on top of the base load
vpulse pulse 0 pwl(0 0 200n 0 210n 20u 1.21u 20u 1.22u 0)
bpulse VOUT 0 i=v(pulse)*tanh(v(VOUT)/0.1)

* 50 ps steps from just before the falling edge to the end of the judged window, so the edge
* that leads into it is the kick that is resolved. The bound is released after that window and
* the run goes on 10 ns: 50 ps steps that run into the final time can leave a last step of
* 1e-20 s, which ngspice rejects as a timestep too small.
vfine fine 0 pwl(0 0 1.19u 0 1.2u 1 1.72u 1 1.721u 0)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VOUT) i(vvin)

tran 1n 1.73u 0 20n
let run_end = time[length(time) - 1]

* base level just before the pulse
let supply_current = 0
meas tran base_level avg v(VOUT) from=150n to=200n
meas tran supply_current avg i(vvin) from=150n to=200n

* excursion over the pulse, and ringing over 200 ns that start 300 ns after its falling edge
meas tran pulse_max max v(VOUT) from=200n to=1.52u
meas tran pulse_min min v(VOUT) from=200n to=1.52u
meas tran late_max max v(VOUT) from=1.52u to=1.72u
meas tran late_min min v(VOUT) from=1.52u to=1.72u

let supply_ua = -1e6 * supply_current
if run_end gt 1.729u and abs(base_level - 0.9) lt 36m and supply_ua gt 10
  let ringing_mv = 1e3 * (late_max - late_min)
  let response_mv = 1e3 * max(pulse_max - base_level, base_level - pulse_min)
  print ringing_mv response_mv
end
.endc
