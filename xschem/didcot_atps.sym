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
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 0 140 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IN dir=in sim_pinnumber=3}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out sim_pinnumber=4}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IBIAS dir=in sim_pinnumber=5}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in sim_pinnumber=6}
B 5 -142.5 57.5 -137.5 62.5 {name=RANGE dir=in sim_pinnumber=7}
T {VIN} 0 -92 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {IN} -115 -66 0 0 0.2 0.2 {}
T {IBIAS} -115 -26 0 0 0.2 0.2 {}
T {EN} -115 14 0 0 0.2 0.2 {}
T {RANGE} -115 54 0 0 0.2 0.2 {}
T {OUT} 115 -6 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -115 0 0 0.2 0.2 {}
