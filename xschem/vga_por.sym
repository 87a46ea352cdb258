v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=dvdd dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=por_n dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {dvdd} -12 -35 0 0 0.2 0.2 {}
T {por_n} 75 -7 0 1 0.2 0.2 {}
T {gnd} -10 20 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} 85 -55 0 0 0.2 0.2 {}
