* stand-in for the gate-driver bench: an RC node with a 10 ns time constant and a node slewed by 1 uA into 1 pF
vsmall small_in 0 pwl(0 0.6 1u 0.6 1.00001u 0.595)
rsmall small_in small 10k
csmall small 0 1p
vlarge large_target 0 pwl(0 0.6 1u 0.6 1.001u 0.5)
blarge 0 large i=1u*tanh((v(large_target)-v(large))/1m)
clarge large 0 1p
.ic v(large)=0.6 v(small)=0.6
.control
set num_threads=1
tran 0.2n 1.5u 0 0.2n
wrdata model_pole.txt v(small)
wrdata model_slew.txt v(large)
.endc
.end
