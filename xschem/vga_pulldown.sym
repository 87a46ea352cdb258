v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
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
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=g0 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=g1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=g2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=g3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ld dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
T {g0} -75 -67 0 0 0.2 0.2 {}
T {g1} -75 -37 0 0 0.2 0.2 {}
T {g2} -75 -7 0 0 0.2 0.2 {}
T {g3} -75 23 0 0 0.2 0.2 {}
T {ld} -75 53 0 0 0.2 0.2 {}
T {gnd} -10 60 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
