v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_input: input degenerated pair of celsiusflat-vga (design notes, core sizing)} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=dp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=dn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=ibp}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ibn}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=gnd}
T {Gm = 1/(RE + re): one degeneration resistor between the emitters (its mismatch gives no offset),
fed by two IB/2 tails (ibp, ibn) from the unit array; 2RE = rppd + rhigh + rppd, symmetric.
The rhigh share (-2300 ppm/K) makes 2RE + 2re drift like RL at the middle codes (drift bench).} -400 20 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 20 -330 0 1 {name=l8 lab=dp}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=l10 lab=ibp}
C {lab_pin.sym} 20 -300 0 1 {name=l11 lab=gnd}
T {Nx=8: 0.42..2.1 mA over the codes, 0.05..0.26 mA per emitter:
low density keeps VBE spread small; its 0.9 ohm emitter resistance adds to RE} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 520 -330 0 1 {name=l12 lab=dn}
C {lab_pin.sym} 480 -300 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 520 -270 0 1 {name=l14 lab=ibn}
C {lab_pin.sym} 520 -300 0 1 {name=l15 lab=gnd}
T {Nx=8: as Q1, a matched pair} 560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RD1
w=10u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -130 0 0 {name=l16 lab=ibp}
C {lab_pin.sym} 0 -70 0 0 {name=l17 lab=md1}
T {rppd w=10u l=1.85u, about 58 ohm: half the rppd share of 2RE;
wide for low noise and 2 mA} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 250 -100 0 0 {name=RD2
w=20u
l=1.3u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 -130 0 0 {name=l18 lab=md1}
C {lab_pin.sym} 250 -70 0 0 {name=l19 lab=md2}
T {rhigh w=20u l=1.3u, about 100 ohm at 27 C: the temperature share
(about 0.45 of 2RE), sized with the drift bench} 310 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=RD3
w=10u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -130 0 0 {name=l20 lab=md2}
C {lab_pin.sym} 500 -70 0 0 {name=l21 lab=ibn}
T {rppd w=10u l=1.85u: the other half, for symmetry} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 100 0 0 {name=CE
model=cap_cmim
spiceprefix=X
w=10.5u
l=10.5u
m=1
}
C {lab_pin.sym} 250 70 0 0 {name=l22 lab=ibp}
C {lab_pin.sym} 250 130 0 0 {name=l23 lab=ibn}
T {CE 10.5u x 10.5u MIM, about 165 fF: a zero near the output pole
(about 4.6 GHz with 2RE); set at slow_hot against peaking at fast_cold} 310 60 0 0 0.2 0.2 {}
