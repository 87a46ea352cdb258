v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -50 100 -50 {}
L 4 80 -10 100 -10 {}
L 4 80 30 100 30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 30 -80 30 {}
L 4 0 70 0 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=t dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=a dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=b1 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=b2 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbn dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vsw dir=in}
B 5 -2.5 87.5 2.5 92.5 {name=gnd dir=inout}
T {t} -75 -57 0 0 0.2 0.2 {}
T {a} 75 -57 0 1 0.2 0.2 {}
T {b1} 75 -17 0 1 0.2 0.2 {}
T {b2} 75 23 0 1 0.2 0.2 {}
T {vbn} -75 -17 0 0 0.2 0.2 {}
T {vsw} -75 23 0 0 0.2 0.2 {}
T {gnd} -10 50 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
