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
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 20 -330 0 1 {name=l904 lab=dp}
C {lab_pin.sym} -20 -300 0 0 {name=l905 lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=l906 lab=ibp}
C {lab_pin.sym} 20 -300 0 1 {name=l907 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 -300 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 270 -330 0 1 {name=l908 lab=dp}
C {lab_pin.sym} 230 -300 0 0 {name=l909 lab=inp}
C {lab_pin.sym} 270 -270 0 1 {name=l910 lab=ibp}
C {lab_pin.sym} 270 -300 0 1 {name=l911 lab=gnd}
T {Q1 = Q1a + Q1b, Q2 = Q2a + Q2b, Nx=4 each: a common-centroid quad (Q1a Q2a Q2b Q1b);
0.42..2.1 mA per side, 0.05..0.26 mA per emitter keeps VBE spread small; 0.9 ohm per side adds to RE} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 520 -330 0 1 {name=l912 lab=dn}
C {lab_pin.sym} 480 -300 0 0 {name=l913 lab=inn}
C {lab_pin.sym} 520 -270 0 1 {name=l914 lab=ibn}
C {lab_pin.sym} 520 -300 0 1 {name=l915 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 750 -300 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 770 -330 0 1 {name=l916 lab=dn}
C {lab_pin.sym} 730 -300 0 0 {name=l917 lab=inn}
C {lab_pin.sym} 770 -270 0 1 {name=l918 lab=ibn}
C {lab_pin.sym} 770 -300 0 1 {name=l919 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RD1a
w=5u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -130 0 0 {name=l918 lab=ibp}
C {lab_pin.sym} 0 -70 0 0 {name=l919 lab=md1}
C {sg13g2_pr/rppd.sym} 120 -100 0 0 {name=RD1b
w=5u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 -130 0 0 {name=l920 lab=ibp}
C {lab_pin.sym} 120 -70 0 0 {name=l921 lab=md1}
T {RD1 = RD1a + RD1b, rppd 5u x 1.85u each (10u wide in all), about 58 ohm:
half the rppd share of 2RE; split across the width, so the ends stay the schematic's} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=RD2a
w=5u
l=1.3u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -130 0 0 {name=l922 lab=md1}
C {lab_pin.sym} 300 -70 0 0 {name=l923 lab=md2}
C {sg13g2_pr/rhigh.sym} 420 -100 0 0 {name=RD2b
w=5u
l=1.3u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -130 0 0 {name=l924 lab=md1}
C {lab_pin.sym} 420 -70 0 0 {name=l925 lab=md2}
C {sg13g2_pr/rhigh.sym} 540 -100 0 0 {name=RD2c
w=5u
l=1.3u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 -130 0 0 {name=l926 lab=md1}
C {lab_pin.sym} 540 -70 0 0 {name=l927 lab=md2}
C {sg13g2_pr/rhigh.sym} 660 -100 0 0 {name=RD2d
w=5u
l=1.3u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 -130 0 0 {name=l928 lab=md1}
C {lab_pin.sym} 660 -70 0 0 {name=l929 lab=md2}
T {RD2 = RD2a..RD2d, rhigh 5u x 1.3u each (20u wide in all), about 100 ohm at 27 C:
the temperature share (about 0.45 of 2RE), sized with the drift bench} 300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -100 0 0 {name=RD3a
w=5u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -130 0 0 {name=l930 lab=md2}
C {lab_pin.sym} 840 -70 0 0 {name=l931 lab=ibn}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=RD3b
w=5u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 -130 0 0 {name=l932 lab=md2}
C {lab_pin.sym} 960 -70 0 0 {name=l933 lab=ibn}
T {RD3 = RD3a + RD3b: the other half, for symmetry} 840 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=RDX1
w=5u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 -130 0 0 {name=l934 lab=gnd}
C {lab_pin.sym} 1100 -70 0 0 {name=l935 lab=gnd}
C {sg13g2_pr/rppd.sym} 1220 -100 0 0 {name=RDX2
w=5u
l=1.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -130 0 0 {name=l936 lab=gnd}
C {lab_pin.sym} 1220 -70 0 0 {name=l937 lab=gnd}
T {RDX1, RDX2: dummy segments at the ends of the drawn row, shorted to gnd} 1100 -180 0 0 0.2 0.2 {}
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
