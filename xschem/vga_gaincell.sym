v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=dp dir=inout}
T {dp} -75 -87 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dn dir=inout}
T {dn} -75 -47 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=op dir=inout}
T {op} 75 -87 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=on dir=inout}
T {on} 75 -47 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ie dir=inout}
T {ie} 75 -7 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ix dir=inout}
T {ix} 75 33 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbb dir=in}
T {vbb} -75 33 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vk dir=in}
T {vk} -75 73 0 0 0.2 0.2 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vcc dir=inout}
T {vcc} -10 -105 0 0 0.2 0.2 {}
L 4 0 130 0 110 {}
B 5 -2.5 127.5 2.5 132.5 {name=gnd dir=inout}
T {gnd} -10 90 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
