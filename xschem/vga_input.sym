v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
T {inp} -75 -67 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
T {inn} -75 -27 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=dp dir=inout}
T {dp} 75 -67 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=dn dir=inout}
T {dn} 75 -27 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ibp dir=inout}
T {ibp} 75 13 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=ibn dir=inout}
T {ibn} 75 53 0 1 0.2 0.2 {}
L 4 0 110 0 90 {}
B 5 -2.5 107.5 2.5 112.5 {name=gnd dir=inout}
T {gnd} -10 70 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
