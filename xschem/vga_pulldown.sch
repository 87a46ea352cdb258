v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_pulldown: weak pull-downs of the gain-code pins G0..G3 and LD (celsiusflat-vga)} -440 -220 0 0 0.4 0.4 {}
T {Each pin is held at 0 V, with or without DVDD, so floating pins give code 0 and no LD edge.
Resistors, not a long nmos gated by DVDD: its gate charge kicked a floating pin to 0.6 V as DVDD came up.} -440 -180 0 0 0.3 0.3 {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=g0}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=g1}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=g2}
C {ipin.sym} -400 0 0 0 {name=p4 lab=g3}
C {ipin.sym} -400 40 0 0 {name=p5 lab=ld}
C {iopin.sym} -400 80 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RG0
w=0.5u
l=300u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=g0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gnd}
T {1 Mohm: 1.2 uA from a pin at 1.2 V, 0.8 to 2.3 uA
over the corners (rhigh, -2200 ppm/K, 25 %)} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RG1
w=0.5u
l=300u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=g1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=gnd}
T {as RG0} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RG2
w=0.5u
l=300u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=g2}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=gnd}
T {as RG0} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RG3
w=0.5u
l=300u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=g3}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=gnd}
T {as RG0} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RLD
w=0.5u
l=300u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=l9 lab=ld}
C {lab_pin.sym} 0 830 0 0 {name=l10 lab=gnd}
T {as RG0: a floating LD gives no edge} 90 760 0 0 0.2 0.2 {}
