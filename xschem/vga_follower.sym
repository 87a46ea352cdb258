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
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=op dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=on dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vbf dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vcc dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=gnd dir=inout}
T {op} -75 -47 0 0 0.2 0.2 {}
T {on} -75 -7 0 0 0.2 0.2 {}
T {outp} 75 -47 0 1 0.2 0.2 {}
T {outn} 75 -7 0 1 0.2 0.2 {}
T {vbf} -75 33 0 0 0.2 0.2 {}
T {vcc} -10 -65 0 0 0.2 0.2 {}
T {gnd} -10 50 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
