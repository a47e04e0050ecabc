* didcot_rail model: 1.2 ms of load steps between 0 and 20 mA with RANGE changes, 1 us edges
.include model.spice
.param vdd=1.2 cload=100p

vvin VIN 0 {vdd}
vref_source REF_SOURCE 0 0.5
rref REF_SOURCE VREF 100k
cref VREF 0 10p
ven EN_SOURCE 0 {vdd}
ren EN_SOURCE EN 1k
rrange RANGE_SOURCE RANGE 1k

xdut VIN 0 VOUT VOUT VREF EN RANGE didcot_rail

* RANGE=1 from 0 to 600 us and from 900 us on, RANGE=0 between, with at most 2 mA there
vrange RANGE_SOURCE 0 pwl(0 {vdd} 600u {vdd} 600.01u 0 900u 0 900.01u {vdd})
vprofile profile 0 pwl(
+ 0 0.1m 50u 0.1m 51u 10m 100u 10m 101u 0 150u 0 151u 20m 200u 20m 201u 0.5m
+ 250u 0.5m 251u 15m 300u 15m 301u 1m 350u 1m 351u 20m 400u 20m 401u 5m 450u 5m 451u 0
+ 500u 0 501u 2m 598u 2m 599u 1m
+ 650u 1m 651u 0 700u 0 701u 2m 750u 2m 751u 0.1m 800u 0.1m 801u 1.5m 898u 1.5m 899u 1m
+ 950u 1m 951u 20m 1000u 20m 1001u 0 1050u 0 1051u 10m 1100u 10m 1101u 0.1m 1200u 0.1m)
bload VOUT 0 i=v(profile)*tanh(v(VOUT)/0.1)
cload VOUT 0 {cload}

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 1.2m 0 10n
let run_end = time[length(time) - 1]
print run_end
meas tran lowest min v(VOUT) from=20u to=1.2m
meas tran highest max v(VOUT) from=20u to=1.2m
wrdata sequence.txt v(VOUT) v(profile) v(RANGE)
.endc
.end
