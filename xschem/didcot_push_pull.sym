v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -140 -100 140 -100 140 100 -140 100 -140 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 -160 60 -140 60 {}
L 4 140 0 160 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -162.5 -62.5 -157.5 -57.5 {name=IN dir=in sim_pinnumber=3}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out sim_pinnumber=4}
B 5 -162.5 -22.5 -157.5 -17.5 {name=IBIAS dir=in sim_pinnumber=5}
B 5 -162.5 17.5 -157.5 22.5 {name=EN dir=in sim_pinnumber=6}
B 5 -162.5 57.5 -157.5 62.5 {name=RANGE dir=in sim_pinnumber=7}
T {VIN} 0 -92 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {IN} -135 -66 0 0 0.2 0.2 {}
T {IBIAS} -135 -26 0 0 0.2 0.2 {}
T {EN} -135 14 0 0 0.2 0.2 {}
T {RANGE} -135 54 0 0 0.2 0.2 {}
T {OUT} 135 -6 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -140 -115 0 0 0.2 0.2 {}
