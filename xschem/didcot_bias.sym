v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -140 -80 140 -80 140 80 -140 80 -140 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -160 0 -140 0 {}
L 4 140 -40 160 -40 {}
L 4 140 0 160 0 {}
L 4 140 40 160 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -162.5 -2.5 -157.5 2.5 {name=EN dir=in sim_pinnumber=3}
B 5 157.5 -42.5 162.5 -37.5 {name=IBIAS_EA dir=out sim_pinnumber=4}
B 5 157.5 -2.5 162.5 2.5 {name=IBIAS_PP dir=out sim_pinnumber=5}
B 5 157.5 37.5 162.5 42.5 {name=IBIAS_ATPS dir=out sim_pinnumber=6}
T {VIN} 0 -72 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {EN} -135 -6 0 0 0.2 0.2 {}
T {IBIAS_EA} 135 -46 0 1 0.2 0.2 {}
T {IBIAS_PP} 135 -6 0 1 0.2 0.2 {}
T {IBIAS_ATPS} 135 34 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -140 -95 0 0 0.2 0.2 {}
