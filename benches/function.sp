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

* a 1 uA kick and 50 ps steps over the last 250 ns of each load level
vkick kick 0 pwl(0 0 39.75u 0 39.76u 1u 40u 1u 40.01u 0 51.75u 0 51.76u 1u 52u 1u 52.01u 0
+ 67.75u 0 67.76u 1u 68u 1u 68.01u 0 79.75u 0 79.76u 1u)
bkick VOUT 0 i=v(kick)*tanh(v(VOUT)/0.1)
vfine fine 0 pwl(0 0 39.74u 0 39.75u 1 40u 1 40.01u 0 51.74u 0 51.75u 1 52u 1 52.01u 0
+ 67.74u 0 67.75u 1 68u 1 68.01u 0 79.74u 0 79.75u 1)
nfine fine fine_step
.include benches/instruments/step_bound.spice

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VOUT) v(xdut.xbody.gate_master)

* pause at the end of the first level, and later ones as they come
stop when time > 40u
tran 10n 80u 0 100n

* each level judged over the last 200 ns before its change, after the kick has passed.
* The run stops at the first level outside the 4 % band, because the worst error can only
* grow from there and an oscillating loop costs ten times the simulation time.
let worst_error = 0
let worst_ripple = 0
let levels = 0
let reached = 1
foreach stop 40u 52u 68u 80u
  if worst_error le 36m and reached
    if levels gt 0
      delete all
      if levels lt 3
        stop when time > $stop
      end
      resume
    end

    * an aborted run leaves windowed measures at 0 instead of failing them
    let reached = time[length(time) - 1] ge $stop - 1n
    if reached
      let start = $stop - 200n
      meas tran window_max max v(VOUT) from=$&start to=$stop
      meas tran window_min min v(VOUT) from=$&start to=$stop
      let worst_error = max(worst_error, max(abs(window_max - 0.9), abs(window_min - 0.9)))
      let worst_ripple = max(worst_ripple, window_max - window_min)
      let levels = levels + 1
    end
  end
end

if levels eq 4
  let vout_error_mv = 1e3 * worst_error
  let ripple_mv = 1e3 * worst_ripple
  print vout_error_mv ripple_mv

  * master gate at 0.1 mA with RANGE low, and at 10 mA with RANGE high
  let master_light = -1e3
  let master_heavy = -1e3
  meas tran master_light avg v(xdut.xbody.gate_master) from=38u to=39.5u
  meas tran master_heavy avg v(xdut.xbody.gate_master) from=66u to=67.5u
  if master_light gt -1e3 and master_heavy gt -1e3
    let gate_master_01_v = master_light
    let gate_master_10_v = master_heavy
    print gate_master_01_v gate_master_10_v
  end
end
if levels lt 4 and reached
  let vout_error_mv = 1e3 * worst_error
  print vout_error_mv
  echo "the run stopped after level $&levels of 4, which left the 4 % band"
end
.endc
