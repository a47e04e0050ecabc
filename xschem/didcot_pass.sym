v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -100 120 -100 120 100 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 60 -120 60 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 60 140 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 137.5 -62.5 142.5 -57.5 {name=SLAVE_OUT dir=inout sim_pinnumber=3}
B 5 137.5 -22.5 142.5 -17.5 {name=MASTER_OUT dir=inout sim_pinnumber=4}
B 5 -142.5 57.5 -137.5 62.5 {name=SENSE dir=in sim_pinnumber=5}
B 5 137.5 57.5 142.5 62.5 {name=FB dir=out sim_pinnumber=6}
B 5 -142.5 -62.5 -137.5 -57.5 {name=GATE_SLAVE dir=in sim_pinnumber=7}
B 5 -142.5 -22.5 -137.5 -17.5 {name=GATE_MASTER dir=in sim_pinnumber=8}
T {VIN} 0 -92 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {GATE_SLAVE} -115 -66 0 0 0.2 0.2 {}
T {GATE_MASTER} -115 -26 0 0 0.2 0.2 {}
T {SENSE} -115 54 0 0 0.2 0.2 {}
T {SLAVE_OUT} 115 -66 0 1 0.2 0.2 {}
T {MASTER_OUT} 115 -26 0 1 0.2 0.2 {}
T {FB} 115 54 0 1 0.2 0.2 {}
T {@symname} 0 12 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -115 0 0 0.2 0.2 {}
