* didcot_error_amp open-loop gain, noise and enable bench

.param vdd=1.2

.include build/netlist/didcot_error_amp.spice

* supplies
Vvin vin 0 {vdd}
Vload vload 0 {vdd}

* enable, high for the operating point, dropped for 20 us in the transient
Ven en_source 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.01u 0 25u 0 25.01u {vdd})
Ren en_source en 1k

* 1 uA bias sink
* The sink is broken by an EN-gated switch, as the bias cell stops while EN is low,
* so the VIN current in that state is the amplifier's own.
Iref 0 reference 1u
XMref reference reference 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 m=1
XMsink sink reference 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 m=1
XMgate ibias en sink 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* inputs
* The reference resistor is made silent so the input-referred noise is the amplifier's alone.
Vref vref 0 0.5
Rref vref inn 100k noisy=0
Cref inn 0 10p
Vinp inp 0 dc 0.5 ac 1

XEA vin 0 inp inn out ibias en didcot_error_amp

* next stages and miller capacitor
XMpush vload out 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMatps vload out 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Vacgnd acgnd 0 0.9
XCm out acgnd cap_cmim w=51.6u l=51.6u m=1

.control
set num_threads=1

op
let gm_us = @n.xea.xm9.nsg13_lv_pmos[gm] * 1e6
let tail_v = v(xea.tail)
let out_v = v(out)
let out_margin_v = v(xea.tail) - v(xea.mirror) - @n.xea.xm9.nsg13_lv_pmos[vdss]
let tail_margin_v = v(vin) - v(xea.tail) - @n.xea.xm2.nsg13_lv_pmos[vdss]
let supply_ua = -i(vvin) * 1e6
echo "gm_us = $&gm_us"
echo "tail_v = $&tail_v"
echo "out_v = $&out_v"
echo "out_margin_v = $&out_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "supply_ua = $&supply_ua"

ac dec 20 1 1g
let gain_db = vdb(out)
let dc_gain_db = gain_db[0]
meas ac unity_crossing when gain_db=0 fall=1
let unity_gain_hz = unity_crossing
echo "dc_gain_db = $&dc_gain_db"
echo "unity_gain_hz = $&unity_gain_hz"

noise v(out) vinp dec 20 10k 1meg
setplot noise1
* points 0 and 20 fall on 10 kHz and 100 kHz
let noise_10k_nv = inoise_spectrum[0] * 1e9
let noise_100k_nv = inoise_spectrum[20] * 1e9
echo "noise_10k_nv = $&noise_10k_nv"
echo "noise_100k_nv = $&noise_100k_nv"
setplot noise2
let noise_int_uvrms = inoise_total * 1e6
echo "noise_int_uvrms = $&noise_int_uvrms"

* enable low then high
tran 10n 70u
meas tran en_fall when v(en)=0.6 fall=1
let out_below_vin = v(out) - v(vin)
meas tran out_high when out_below_vin=-0.05 rise=1
let out_pullup_us = (out_high - en_fall) * 1e6
meas tran off_current avg i(vvin) from=22u to=25u
let off_current_na = -off_current * 1e9
let out_shift = v(out) - v(out)[0]
meas tran out_back when out_shift=0.05 fall=1 td=25.1u
let out_return_us = out_back * 1e6 - 25
echo "out_pullup_us = $&out_pullup_us"
echo "off_current_na = $&off_current_na"
echo "out_return_us = $&out_return_us"
.endc
