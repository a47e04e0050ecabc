* didcot_rail loop gain at the sense probe (double injection), the inner probe (voltage injection at DRIVE) and a closed-loop transfer
.include spice/didcot_rail.spice
.param vdd=1.2 range_pin=1 iload=1m cload=100p sense_v=1 sense_i=0 inner_v=0 drive_i=0 lopen=1e-12 onset_factor=0

vvin VIN 0 {vdd}

* reference and control levels
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
cref VREF 0 10p
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
vrange RANGE_SOURCE 0 {range_pin*vdd}
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT VOUT MASTER_OUT SENSE VREF EN RANGE EA_OUT DRIVE didcot_rail_split
vmaster MASTER_OUT VOUT 0
vload LOAD 0 dc {iload}
bload VOUT 0 i=v(LOAD)*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* probes, each a series voltage source and a current source on its load side
vprobe_sense SENSE_TAP VOUT dc 0 ac {sense_v}
lopen SENSE_TAP SENSE {lopen}
iprobe_sense 0 SENSE dc 0 ac {sense_i}
vprobe_inner DRIVE EA_OUT dc 0 ac {inner_v}
iprobe_drive 0 DRIVE dc 0 ac {drive_i}

* a nonzero onset_factor puts the load at that multiple of the handover, found by the deck's own sweep
vonset ONSET 0 {onset_factor}

.options method=gear reltol=1e-4

.control
set num_threads=1

op

* vectors stay with their plot, so the flags that outlive the sweep are variables
let onset_factor = v(ONSET)
set onset_factor = "$&onset_factor"
set onset_found = 1
if $onset_factor gt 0

  * load at which the master carries 10 %, found only where the master is under 10 % at the
  * first step and over it at the last, and the sweep reached its last point
  set onset_found = 0
  dc vload 0 3m 0.05m
  let last = length(v(LOAD)) - 1
  let excess = i(vmaster) - 0.1 * v(LOAD)
  let crossed = abs(v(LOAD)[last] - 3m) le 1u and excess[1] lt 0 and excess[last] gt 0
  if crossed
    meas dc onset_load when excess=0 rise=1
    let onset_ma = 1e3 * onset_load
    print onset_ma
    let onset_target = $onset_factor * onset_load
    alterparam iload=$&onset_target
    reset
    op
    let judged_ma = 1e3 * v(LOAD)
    print judged_ma
    set onset_found = 1
  end
end
let vout_dc = v(VOUT)
let supply = -i(vvin)
if $onset_found eq 1 and abs(vout_dc - 0.9) le 0.036 and supply gt 10u

  * sense probe; the voltage run also gives the closed-loop transfer from SENSE to VOUT, whose
  * poles are the loop's own
  ac dec 20 10 1g
  set sense_voltage_run = $curplot
  let closed = v(VOUT)
  alterparam sense_v=0
  alterparam sense_i=1
  reset
  ac dec 20 10 1g
  let v1 = {$sense_voltage_run}.v(SENSE)
  let i1 = {$sense_voltage_run}.i(vprobe_sense)
  let v2 = v(SENSE)
  let i2 = i(vprobe_sense)
  let sense_loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  set sense_plot = $curplot

  * general return ratio at DRIVE with SENSE closed, printed as information
  alterparam sense_i=0
  alterparam inner_v=1
  reset
  ac dec 20 10 1g
  set drive_voltage_run = $curplot
  alterparam inner_v=0
  alterparam drive_i=1
  reset
  ac dec 20 10 1g
  let v1 = {$drive_voltage_run}.v(DRIVE)
  let i1 = {$drive_voltage_run}.i(vprobe_inner)
  let v2 = v(DRIVE)
  let i2 = i(vprobe_inner)
  let drive_loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  set drive_plot = $curplot

  * inner probe: voltage injection at the inputs of the push-pull stage and the ATPS, with the
  * outer loop opened at SENSE; the local loops inside the stages stay closed
  alterparam drive_i=0
  alterparam inner_v=1
  alterparam lopen=1e12
  reset
  ac dec 20 10 1g
  let inner_loop = -v(EA_OUT)/v(DRIVE)

  * the margins are taken by the post script from this file
  let sense_re = real({$sense_plot}.sense_loop)
  let sense_im = imag({$sense_plot}.sense_loop)
  let inner_re = real(inner_loop)
  let inner_im = imag(inner_loop)
  let closed_re = real({$sense_voltage_run}.closed)
  let closed_im = imag({$sense_voltage_run}.closed)
  let drive_re = real({$drive_plot}.drive_loop)
  let drive_im = imag({$drive_plot}.drive_loop)
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata loop_gain.txt sense_re sense_im inner_re inner_im closed_re closed_im drive_re drive_im
end
.endc
