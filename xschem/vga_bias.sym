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
L 4 -100 -40 -80 -40 {}
L 4 80 -50 100 -50 {}
L 4 80 -20 100 -20 {}
L 4 80 10 100 10 {}
L 4 80 40 100 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=vbn dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vsw dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vbb dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbf dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vcc dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=gnd dir=inout}
T {iref} -75 -47 0 0 0.2 0.2 {}
T {vbn} 75 -57 0 1 0.2 0.2 {}
T {vsw} 75 -27 0 1 0.2 0.2 {}
T {vbb} 75 3 0 1 0.2 0.2 {}
T {vbf} 75 33 0 1 0.2 0.2 {}
T {vcc} -10 -65 0 0 0.2 0.2 {}
T {gnd} -10 50 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
