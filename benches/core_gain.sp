* didcot_core gain from FB to GATE_SLAVE, loaded by the pass cell and the rail capacitance
.include build/netlist/didcot_bias.spice
.include build/netlist/didcot_pass.spice
.param vdd=1.2 range_pin=1 iload=1m cload=100p

vvin VIN 0 {vdd}

* reference and control levels
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
cref VREF 0 10p
ven EN 0 {vdd}
vrange RANGE 0 {range_pin*vdd}

xbias VIN 0 EN IBIAS_EA IBIAS_PP IBIAS_ATPS didcot_bias
xcore VIN 0 VOUT VREF FB_CORE GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE EA_OUT EA_OUT didcot_core
xpass VIN 0 VOUT VOUT VOUT FB GATE_SLAVE GATE_MASTER didcot_pass
bload VOUT 0 i={iload}*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

* the loop is closed at DC through the inductor and open above 1 mHz, where FB_CORE follows vprobe
lbreak FB FB_CORE 1e6
cprobe FB_CORE PROBE 1
vprobe PROBE 0 dc 0 ac 1

.options method=gear reltol=1e-4

.control
set num_threads=1

op
let vout_dc = v(VOUT)
if abs(vout_dc - 0.9) le 0.036
  echo "vout_dc_v = $&vout_dc"
  ac dec 10 1 1k
  meas ac gain_db find vdb(GATE_SLAVE) at=10
  echo "core_gain_db = $&gain_db"
else
  echo "core_gain: VOUT $&vout_dc V is out of regulation at the operating point"
  quit 1
end
quit 0
.endc
.end
