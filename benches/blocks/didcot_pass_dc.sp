* didcot_pass pass devices and divider, dc and small-signal figures
.param vdd=1.2
.include build/netlist/didcot_pass.spice

VIN vin 0 {vdd}
VLOAD vout 0 dc 0.9 ac 0
VSENSE sense 0 dc 0.9 ac 0

* gate drive
VSLAVE slave_drive 0 dc 0.15 ac 0
RSLAVE slave_drive gate_slave 10k
VMASTER master_drive 0 dc {vdd} ac 0
RMASTER master_drive gate_master 10k

XPASS vin 0 vout sense fb gate_slave gate_master didcot_pass

* error amplifier input device on fb
* The tail node is held at ac ground so the full gate capacitance loads fb.
ITAIL vin tail 2.5u
CTAIL tail 0 1
VDRAIN drain 0 0.3
XINPUT drain fb tail vin sg13_lv_pmos w=40u l=5u ng=1 m=1
CWIRE fb 0 50f

.control
set num_threads=1

* pass currents, gate at 0.15 V
op
let vin_level = v(vin)
set off = "$&vin_level"
let i_slave_ma = i(VLOAD)*1e3
let i_divider_ua = -i(VSENSE)*1e6
let r_divider_kohm = 0.9/(-i(VSENSE))/1e3
let v_fb = v(fb)
print i_slave_ma i_divider_ua r_divider_kohm v_fb
alter VSLAVE dc = $off
alter VMASTER dc = 0.15
op
let i_master_ma = i(VLOAD)*1e3
print i_master_ma
alter VSLAVE dc = 0.15
op
let i_total_ma = i(VLOAD)*1e3
print i_total_ma

* gate levels for 1 mA slave and 10 mA master
alter VMASTER dc = $off
dc VSLAVE 0 1.0 1m
meas dc vg_slave_1ma when i(VLOAD)=1m
set vg_slave = "$&vg_slave_1ma"
alter VSLAVE dc = $off
dc VMASTER 0 1.0 1m
meas dc vg_master_10ma when i(VLOAD)=10m
set vg_master = "$&vg_master_10ma"

* gate capacitance, drain held at 0.9 V
alter VSLAVE dc = $vg_slave
alter VMASTER dc = $vg_master
alter @VSLAVE[acmag] = 1
alter @VMASTER[acmag] = 1
ac lin 1 10k 10k
let y_slave = (v(slave_drive) - v(gate_slave))/10k/v(gate_slave)
let y_master = (v(master_drive) - v(gate_master))/10k/v(gate_master)
let cg_slave_pf = imag(y_slave)/(2*pi*10k)*1e12
let cg_master_pf = imag(y_master)/(2*pi*10k)*1e12
print cg_slave_pf cg_master_pf
alter @VSLAVE[acmag] = 0
alter @VMASTER[acmag] = 0

* output resistance, slave alone at 1 mA
alter VMASTER dc = $off
alter @VLOAD[acmag] = 1
ac lin 1 10k 10k
let rout_1ma_ohm = -1/real(i(VLOAD))
print rout_1ma_ohm

* output resistance at 10 and 20 mA, slave held at 1 mA
dc VMASTER 0 1.0 1m
meas dc vg_10ma when i(VLOAD)=10m
meas dc vg_20ma when i(VLOAD)=20m
set vg_10 = "$&vg_10ma"
set vg_20 = "$&vg_20ma"
alter VMASTER dc = $vg_10
ac lin 1 10k 10k
let rout_10ma_ohm = -1/real(i(VLOAD))
print rout_10ma_ohm
alter VMASTER dc = $vg_20
ac lin 1 10k 10k
let rout_20ma_ohm = -1/real(i(VLOAD))
print rout_20ma_ohm
alter @VLOAD[acmag] = 0

* divider response from 10 kHz to 100 MHz
alter @VSENSE[acmag] = 1
ac dec 20 10k 100meg
let ratio = mag(v(fb)/v(sense))
let fb_ratio = ratio[0]
let flatness_pct = vecmax(abs(ratio/fb_ratio - 1))*100
let phase_dev_deg = vecmax(abs(180/pi*cph(v(fb)/v(sense))))
print fb_ratio flatness_pct phase_dev_deg
.endc
