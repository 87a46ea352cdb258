v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_gaincell: Gilbert gain cell of celsiusflat-vga: diode pair, signal pair, balance pair, loads} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=dp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=on}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=ie}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ix}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=vbb}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 20 0 0 {name=p9 lab=gnd}
T {Current gain (IE/IB)(1 + rD ID/VT)/(1 + rS IS/VT): D and QS are equal and wide (2 x Nx=10 per side),
so their ohmic emitter resistance (7.13 ohm x 4/Nx) takes little (design review DR1).
The balance pair takes IX = replica of IB, so RL carries IE + IX = 6.4 mA at every code.} -400 120 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=D1a
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=vcc}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 20 -270 0 1 {name=l12 lab=dp}
C {lab_pin.sym} 20 -300 0 1 {name=l13 lab=gnd}
T {diode pair D1 = D1a + D1b (2 x Nx=10): equal to QS} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -300 0 0 {name=D1b
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 270 -330 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} 230 -300 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 270 -270 0 1 {name=l16 lab=dp}
C {lab_pin.sym} 270 -300 0 1 {name=l17 lab=gnd}
T {} 310 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=D2a
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 520 -330 0 1 {name=l18 lab=vcc}
C {lab_pin.sym} 480 -300 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 520 -270 0 1 {name=l20 lab=dn}
C {lab_pin.sym} 520 -300 0 1 {name=l21 lab=gnd}
T {D2 = D2a + D2b} 560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 750 -300 0 0 {name=D2b
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 770 -330 0 1 {name=l22 lab=vcc}
C {lab_pin.sym} 730 -300 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 770 -270 0 1 {name=l24 lab=dn}
C {lab_pin.sym} 770 -300 0 1 {name=l25 lab=gnd}
T {} 810 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=S1a
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 20 -130 0 1 {name=l26 lab=op}
C {lab_pin.sym} -20 -100 0 0 {name=l27 lab=dp}
C {lab_pin.sym} 20 -70 0 1 {name=l28 lab=ie}
C {lab_pin.sym} 20 -100 0 1 {name=l29 lab=gnd}
T {signal pair QS1 = S1a + S1b, tail IE (2.2..5.6 mA):
2 x Nx=10 per side; 3 took 0.3 dB more gain but cost half the bandwidth} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -100 0 0 {name=S1b
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 270 -130 0 1 {name=l30 lab=op}
C {lab_pin.sym} 230 -100 0 0 {name=l31 lab=dp}
C {lab_pin.sym} 270 -70 0 1 {name=l32 lab=ie}
C {lab_pin.sym} 270 -100 0 1 {name=l33 lab=gnd}
T {} 310 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=S2a
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 520 -130 0 1 {name=l34 lab=on}
C {lab_pin.sym} 480 -100 0 0 {name=l35 lab=dn}
C {lab_pin.sym} 520 -70 0 1 {name=l36 lab=ie}
C {lab_pin.sym} 520 -100 0 1 {name=l37 lab=gnd}
T {QS2 = S2a + S2b} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 750 -100 0 0 {name=S2b
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 770 -130 0 1 {name=l38 lab=on}
C {lab_pin.sym} 730 -100 0 0 {name=l39 lab=dn}
C {lab_pin.sym} 770 -70 0 1 {name=l40 lab=ie}
C {lab_pin.sym} 770 -100 0 1 {name=l41 lab=gnd}
T {} 810 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=B1
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 20 70 0 1 {name=l42 lab=op}
C {lab_pin.sym} -20 100 0 0 {name=l43 lab=vbb}
C {lab_pin.sym} 20 130 0 1 {name=l44 lab=ix}
C {lab_pin.sym} 20 100 0 1 {name=l45 lab=gnd}
T {balance pair, bases on VBB = VCC - VBE, tail IX (0.85..4.2 mA):
Nx=4, small, it carries no signal} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 100 0 0 {name=B2
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 270 70 0 1 {name=l46 lab=on}
C {lab_pin.sym} 230 100 0 0 {name=l47 lab=vbb}
C {lab_pin.sym} 270 130 0 1 {name=l48 lab=ix}
C {lab_pin.sym} 270 100 0 1 {name=l49 lab=gnd}
T {} 310 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RL1
w=4u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 70 0 0 {name=l50 lab=vcc}
C {lab_pin.sym} 500 130 0 0 {name=l51 lab=op}
T {RL 4u x 3.15u rppd, about 220 ohm: d = RL x 3.2 mA = 0.70 V keeps the quad's
VCE between 0.45 V (slow_hot) and 1.5 V (cold) with signal; pure rppd so d stays flat} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 100 0 0 {name=RL2
w=4u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 750 70 0 0 {name=l52 lab=vcc}
C {lab_pin.sym} 750 130 0 0 {name=l53 lab=on}
T {} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CN1
model=cap_cmim
spiceprefix=X
w=5.1u
l=5.1u
m=1
}
C {lab_pin.sym} 0 270 0 0 {name=l54 lab=op}
C {lab_pin.sym} 0 330 0 0 {name=l55 lab=dn}
T {CN1, CN2 5.1u x 5.1u MIM, about 39 fF: from each output to the opposite
diode node, they cancel the signal pair's Cmu (which the diode node sees
about 18 times); set for slow_hot bandwidth first (5.5 GHz), then fast_cold peaking (1.6 dB):
the two pull against each other (design notes)} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 300 0 0 {name=CN2
model=cap_cmim
spiceprefix=X
w=5.1u
l=5.1u
m=1
}
C {lab_pin.sym} 250 270 0 0 {name=l56 lab=on}
C {lab_pin.sym} 250 330 0 0 {name=l57 lab=dp}
T {} 310 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=K1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 270 0 1 {name=l58 lab=op}
C {lab_pin.sym} 480 300 0 0 {name=l59 lab=op}
C {lab_pin.sym} 520 330 0 1 {name=l60 lab=on}
C {lab_pin.sym} 520 300 0 1 {name=l61 lab=gnd}
T {catch clamps: anti-parallel diode-connected Nx=1 between op and on;
off at 400 mVppd out, they hold the overdriven swing to about 0.75 V
differential, about the output common mode (design notes: catch clamps)} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 750 300 0 0 {name=K2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 770 270 0 1 {name=l62 lab=on}
C {lab_pin.sym} 730 300 0 0 {name=l63 lab=on}
C {lab_pin.sym} 770 330 0 1 {name=l64 lab=op}
C {lab_pin.sym} 770 300 0 1 {name=l65 lab=gnd}
T {} 810 260 0 0 0.2 0.2 {}
