* didcot_rail operating sequence: supply ramp, enable, both ranges under load
.include spice/didcot_rail.spice
.param vdd=1.2 cload=100p

vvin VIN 0 pwl(0 0 10u {vdd})
vref_ideal vref_source 0 0.5
rref vref_source VREF 100k
cref VREF 0 10p
ven en_drive 0 pwl(0 0 12u 0 12.01u {vdd})
ren en_drive EN 1k
vrange range_drive 0 pwl(0 0 52u 0 52.01u {vdd})
rrange range_drive RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

* load profile in amperes: 0.1 mA, 2 mA, then 10 mA and 20 mA after RANGE rises
vprofile profile 0 pwl(0 0.1m 40u 0.1m 41u 2m 56u 2m 57u 10m 68u 10m 69u 20m)
bload VOUT 0 i=v(profile)*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 10n 80u 0 100n

* windowed max, min and avg measures return 0 past the end of an aborted run instead of failing
let run_end = time[length(time) - 1]

* settled windows at 0.1, 2, 10 and 20 mA
let worst_error = 0
foreach start 38u 50u 66u 78u
  let window_end = $start + 2u
  meas tran window_max max v(VOUT) from=$start to=$&window_end
  meas tran window_min min v(VOUT) from=$start to=$&window_end
  let above = abs(window_max - 0.9)
  let below = abs(window_min - 0.9)
  if above gt worst_error
    let worst_error = above
  end
  if below gt worst_error
    let worst_error = below
  end
end

* master gate at 0.1 mA with RANGE low, and at 10 mA with RANGE high
let master_light = -1e3
let master_heavy = -1e3
meas tran master_light avg v(xdut.xbody.gate_master) from=38u to=40u
meas tran master_heavy avg v(xdut.xbody.gate_master) from=66u to=68u

if run_end gt 79.99u
  let vout_error_mv = 1e3 * worst_error
  print vout_error_mv
  if master_light gt -1e3 and master_heavy gt -1e3
    let gate_master_01_v = master_light
    let gate_master_10_v = master_heavy
    print gate_master_01_v gate_master_10_v
  end
end
.endc
