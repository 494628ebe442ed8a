v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_sym_def="** apf: its .subckt is build/netlist/apf.spice, rendered by make netlist"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -75 -26 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vcm} -75 14 0 0 0.2 0.2 {}
T {vdd} 0 -55 1 0 0.2 0.2 {}
T {vss} 0 55 3 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
