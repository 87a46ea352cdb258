v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_follower: output emitter followers of celsiusflat-vga, 2 mA per side} -440 -360 0 0 0.4 0.4 {}
T {Collectors share one resistor from vcc (the specification's resistor drop): 0.8 V at 4 mA.} -440 -320 0 0 0.3 0.3 {}
T {Tails from vbf (vga_bias: hv diode w=6u l=1u at 100 uA, 1/20 of a tail).} -440 -290 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=op}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=on}
C {opin.sym} -380 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -380 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vbf}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 250 -200 0 0 {name=RC
w=10u
l=7.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 250 -170 0 0 {name=l2 lab=cf}
T {about 200 ohm: 0.8 V at 4 mA, so QF1/QF2 sit at VCE 0.65-0.85 V quiescent
and stay under 1.5 V when the clamped output swings 0.45 V low under
overdrive at slow_cold (vce bench: 125 ohm gave 1.56 V at typ, 175 ohm
1.55 V at slow_cold); w=10u carries the 4 mA} 320 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=cf}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=op}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=gnd}
T {Nx=2: 2 mA is about half its peak-fT current
(3.2-4.9 mA, VCE 0.5-1 V, -40..125 C), fT 220-360 GHz;
Nx=1 peaks at 1.8 mA (125 C, VCE 0.5 V)} 80 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=cf}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=on}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=gnd}
T {as QF1} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MT1
l=1u
w=120u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=vbf}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=gnd}
T {tail 2 mA: hv, the output reaches 1.7 V; w=120u l=1u keeps
vdsat 0.37-0.50 V over the corners (saturated from 0.6 V out);
20 fingers of 6u = 20 x the vbf diode} 80 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MT2
l=1u
w=120u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=vbf}
C {lab_pin.sym} 620 230 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 620 200 0 1 {name=l18 lab=gnd}
T {as MT1} 680 160 0 0 0.2 0.2 {}
