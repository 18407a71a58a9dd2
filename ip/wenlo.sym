v {xschem version=3.4.7 file_version=1.2
* Wenlo LDO symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 80 0 100 0 {}
L 4 -100 -20 -80 -20 {}
L 4 -40 60 -40 80 {}
L 4 -100 20 -80 20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREF dir=in sim_pinnumber=3}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=PD dir=in sim_pinnumber=5}
T {VIN} -45 -55 0 0 0.2 0.2 {}
T {VOUT} 75 -7 0 1 0.2 0.2 {}
T {VREF} -75 -27 0 0 0.2 0.2 {}
T {VSS} -45 43 0 0 0.2 0.2 {}
T {PD} -75 13 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
