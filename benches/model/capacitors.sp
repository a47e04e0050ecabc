* Cm and Cint at 1 MHz, from the capacitor instances of the simulated netlists
.include capacitor_instances.spice

vmiller MILLER 0 dc 0 ac 1
vint INTERNAL 0 dc 0 ac 1
xmiller MILLER 0 miller_capacitor
xint INTERNAL 0 internal_capacitor

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_miller = abs(imag(i(vmiller))) / (2 * pi * 1e6)
let c_int = abs(imag(i(vint))) / (2 * pi * 1e6)
print c_miller c_int
.endc
