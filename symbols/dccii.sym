v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_sym_def="** dccii: its .subckt is build/netlist/dccii.spice, with the bias cell of build/netlist/bias.spice inside, both rendered by make netlist"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=y dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=xp dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=xn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=z dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {y} -75 -46 0 0 0.2 0.2 {}
T {xp} -75 -6 0 0 0.2 0.2 {}
T {xn} -75 34 0 0 0.2 0.2 {}
T {z} 75 -6 0 1 0.2 0.2 {}
T {vdd} 0 -75 1 0 0.2 0.2 {}
T {vss} 0 75 3 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
