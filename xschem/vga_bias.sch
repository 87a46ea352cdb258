v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_bias: bias tree of celsiusflat-vga, from 100 uA pushed into pin iref} -540 -760 0 0 0.4 0.4 {}
T {vbn: low-voltage cascode reference (4 sink replicas under a 4x switch replica gated by vsw).
vsw = VGS(switch, 25 uA) + 0.25 V, buffered by a matched hv follower and decoupled.
vbb = vcc - VBE(npn13G2 Nx=8, about 100 uA).  vbf: hv diode, 1/20 of a follower tail, at 100 uA.
The reference's cascode gate comes from its own output: the start-up branch (right) breaks the all-off state.} -540 -720 0 0 0.3 0.3 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -480 -360 0 0 {name=p2 lab=vbn}
C {opin.sym} -480 -320 0 0 {name=p3 lab=vsw}
C {opin.sym} -480 -280 0 0 {name=p4 lab=vbb}
C {opin.sym} -480 -240 0 0 {name=p5 lab=vbf}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RVBN
w=2u
l=4u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vbn}
T {552 ohm: separates the reference node (pin iref)
from the units' gate line vbn; no DC current;
with the gates' capacitance it filters the reference} 90 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRC
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vsw}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=xr}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=gnd}
T {4 switch replicas (100 uA = 4 x 25 uA):
hold the sinks' drain where a unit's sits} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRS
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=xr}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=gnd}
T {4 sink replicas (a unit's w=4u l=2u, 25 uA each),
gates on iref = vbn} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPD
l=1u
w=4u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 580 -300 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 620 -270 0 1 {name=l13 lab=pd}
C {lab_pin.sym} 620 -300 0 1 {name=l14 lab=vcc}
T {PMOS mirror diode, 4 units of 25 uA: hv, long;
VSG 1.2-1.36 V keeps the lv cascode MAC under 1.2 V} 690 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MAC
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=pd}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=vsw}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=gnd}
T {copy of iref (100 uA) into the PMOS mirror,
cascoded as the reference} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MAS
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l19 lab=xa}
C {lab_pin.sym} 580 200 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 620 230 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 620 200 0 1 {name=l22 lab=gnd}
T {as MRS} 690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPF
l=1u
w=4u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 1180 -300 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 1220 -270 0 1 {name=l25 lab=vbf}
C {lab_pin.sym} 1220 -300 0 1 {name=l26 lab=vcc}
T {copy 100 uA (4 units) for vbf} 1290 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MBF
l=1u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=vbf}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=vbf}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l30 lab=gnd}
T {vbf diode: one 6u/1u finger = 1/20 of a follower
tail (20 fingers of 6u/1u): 100 uA gives 2 mA} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -300 0 0 {name=QBB
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1820 -330 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 1780 -300 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} 1820 -270 0 1 {name=l33 lab=vbb}
C {lab_pin.sym} 1820 -300 0 1 {name=l34 lab=gnd}
T {Nx=8 diode at about 100 uA (MBB):
vbb = vcc - VBE} 1890 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -550 0 0 {name=CBB
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -580 0 0 {name=l35 lab=vbb}
C {lab_pin.sym} 1800 -520 0 0 {name=l36 lab=vcc}
T {1 pF (26u x 26u): holds the balance pair's
bases to vcc at signal frequencies} 1890 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MBB
l=1u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=vbb}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=vbg}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=gnd}
T {100 uA for the vbb diode: copy of the vbf diode;
hv since its drain sits at vcc - VBE} 1890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MPS
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -330 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 2380 -300 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 2420 -270 0 1 {name=l43 lab=g}
C {lab_pin.sym} 2420 -300 0 1 {name=l44 lab=vcc}
T {copy 25 uA (one unit) for the vsw generator} 2490 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MFD
l=0.5u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l45 lab=g}
C {lab_pin.sym} 2380 0 0 0 {name=l46 lab=g}
C {lab_pin.sym} 2420 30 0 1 {name=l47 lab=h}
C {lab_pin.sym} 2420 0 0 1 {name=l48 lab=gnd}
T {level-shift diode matched to the follower MF (same
size per 25 uA, same source voltage): cancels MF's VGS;
wide, so g stays low enough for MPS to stay saturated} 2490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MSD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l49 lab=h}
C {lab_pin.sym} 2380 200 0 0 {name=l50 lab=h}
C {lab_pin.sym} 2420 230 0 1 {name=l51 lab=k}
C {lab_pin.sym} 2420 200 0 1 {name=l52 lab=gnd}
T {switch replica (w=2u l=0.13u) at 25 uA, its source
at 0.25 V like a unit's switch: h = VGS + 0.25 V} 2490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 400 0 0 {name=RK
w=1u
l=38.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2420 370 0 0 {name=l53 lab=k}
C {lab_pin.sym} 2420 430 0 0 {name=l54 lab=gnd}
T {10 kohm at 25 uA: the 0.25 V at which
the units' sink drains sit} 2490 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MF
l=0.5u
w=20u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l55 lab=vcc}
C {lab_pin.sym} 2980 0 0 0 {name=l56 lab=g}
C {lab_pin.sym} 3020 30 0 1 {name=l57 lab=vsw}
C {lab_pin.sym} 3020 0 0 1 {name=l58 lab=gnd}
T {vsw follower: 8 x MFD at 200 uA, buffers the
drivers' rail; hv, its drain is at vcc. At 2 x it
took 5 ns to refill the rail after a 0-to-15 step} 3090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MFC
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l59 lab=vsw}
C {lab_pin.sym} 2980 200 0 0 {name=l60 lab=vsw}
C {lab_pin.sym} 3020 230 0 1 {name=l61 lab=sf}
C {lab_pin.sym} 3020 200 0 1 {name=l62 lab=gnd}
T {follower load, 200 uA: eight unit halves (switch replica
as a diode over sink replicas), so MF runs at MFD's density} 3090 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MFS
l=2u
w=4u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 370 0 1 {name=l63 lab=sf}
C {lab_pin.sym} 2980 400 0 0 {name=l64 lab=iref}
C {lab_pin.sym} 3020 430 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 3020 400 0 1 {name=l66 lab=gnd}
T {as MRS, eight of them} 3090 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 650 0 0 {name=CSW
model=cap_cmim
w=36.5u
l=36.5u
m=3
spiceprefix=X
}
C {lab_pin.sym} 3000 620 0 0 {name=l67 lab=vsw}
C {lab_pin.sym} 3000 680 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3300 650 0 0 {name=CG
model=cap_cmim
w=40u
l=40u
m=2
spiceprefix=X
}
C {lab_pin.sym} 3300 620 0 0 {name=l90 lab=g}
C {lab_pin.sym} 3300 680 0 0 {name=l91 lab=gnd}
T {4.8 pF on MF's gate: without it MF's Cgs pulled g
down with the rail, and g (about 20 kohm) held vsw low
for 3.5 ns after a 0-to-15 step at fast_hot} 3390 620 0 0 0.2 0.2 {}
T {3 x 2 pF (36.5u x 36.5u): holds the rail while 134
drivers switch on a 0-to-15 step (about 0.45 pC)} 3090 620 0 0 0.2 0.2 {}
T {start-up} 3600 -420 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -300 0 0 {name=MSU1
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -330 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 3580 -300 0 0 {name=l70 lab=gnd}
C {lab_pin.sym} 3620 -270 0 1 {name=l71 lab=su}
C {lab_pin.sym} 3620 -300 0 1 {name=l72 lab=vcc}
T {weak pull-up, 1.5-3.6 uA:
w=0.5u l=10u, gate at gnd} 3690 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MSU2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 1 {name=l73 lab=su}
C {lab_pin.sym} 3580 0 0 0 {name=l74 lab=vsw}
C {lab_pin.sym} 3620 30 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 3620 0 0 1 {name=l76 lab=gnd}
T {sense: with vsw up (even at ss, -40 C) it
holds su below 10 mV against MSU1} 3690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 250 0 0 {name=MSU3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 220 0 1 {name=l77 lab=pd}
C {lab_pin.sym} 3580 250 0 0 {name=l78 lab=su}
C {lab_pin.sym} 3620 280 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 3620 250 0 1 {name=l80 lab=gnd}
T {kick: with vsw low, su high, it draws current
from the PMOS diode; 0.1 nA at most in operation} 3690 210 0 0 0.2 0.2 {}
T {QBB Nx=8 at 100 uA: a low density gives a small VBE, which raises VBB
(about 40 mV against Nx=1) and with it the balance pair's emitters, so its
VCE on the light side under overdrive stays under 1.5 V (vce bench: 1.52 V
at fast_cold with Nx=1; a larger current, tried first, lowered VBB and made
it 1.56 V); the signal pair, not the balance pair, sets the quad's smallest
VCE at slow_hot (0.47 against 0.58 V), so the cost is small there} 1890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=RBG
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 220 0 0 {name=l100 lab=vbf}
C {lab_pin.sym} 1800 280 0 0 {name=l101 lab=vbg}
T {about 10 kohm: lets MKB hold MBB's gate
without loading vbf; no DC current} 1890 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 450 0 0 {name=MKB
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 420 0 1 {name=l102 lab=vbg}
C {lab_pin.sym} 1780 450 0 0 {name=l103 lab=su}
C {lab_pin.sym} 1820 480 0 1 {name=l104 lab=gnd}
C {lab_pin.sym} 1820 450 0 1 {name=l105 lab=gnd}
T {start-up: holds vbb up with vcc (CBB) until vsw is up,
so the balance emitters sit a VBE below vcc rather than
at ground while the outputs follow vcc through RL} 1890 420 0 0 0.2 0.2 {}
