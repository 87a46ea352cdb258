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
C {ipin.sym} -400 60 0 0 {name=p10 lab=vk}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 20 0 0 {name=p9 lab=gnd}
T {Current gain (IE/IB)(1 + rD ID/VT)/(1 + rS IS/VT): D and QS are equal and wide (2 x Nx=10 per side),
so their ohmic emitter resistance (7.13 ohm x 4/Nx) takes little (design review DR1).
The balance pair takes IX = replica of IB, so RL carries IE + IX = 6.4 mA at every code.} -400 120 0 0 0.25 0.25 {}
T {diode pair D1 = D1a..D1d, D2 = D2a..D2d (4 x Nx=5 per side): equal to QS; four instances
per side, because the kit's HBT mismatch is one area draw per instance (offset falls as 1/sqrt(n))} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=D1a
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 20 -330 0 1 {name=l100 lab=vcc}
C {lab_pin.sym} -20 -300 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} 20 -270 0 1 {name=l102 lab=dp}
C {lab_pin.sym} 20 -300 0 1 {name=l103 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 -300 0 0 {name=D1b
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 270 -330 0 1 {name=l104 lab=vcc}
C {lab_pin.sym} 230 -300 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 270 -270 0 1 {name=l106 lab=dp}
C {lab_pin.sym} 270 -300 0 1 {name=l107 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=D1c
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 520 -330 0 1 {name=l108 lab=vcc}
C {lab_pin.sym} 480 -300 0 0 {name=l109 lab=vcc}
C {lab_pin.sym} 520 -270 0 1 {name=l110 lab=dp}
C {lab_pin.sym} 520 -300 0 1 {name=l111 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 750 -300 0 0 {name=D1d
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 770 -330 0 1 {name=l112 lab=vcc}
C {lab_pin.sym} 730 -300 0 0 {name=l113 lab=vcc}
C {lab_pin.sym} 770 -270 0 1 {name=l114 lab=dp}
C {lab_pin.sym} 770 -300 0 1 {name=l115 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=D2a
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1020 -330 0 1 {name=l116 lab=vcc}
C {lab_pin.sym} 980 -300 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 1020 -270 0 1 {name=l118 lab=dn}
C {lab_pin.sym} 1020 -300 0 1 {name=l119 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1250 -300 0 0 {name=D2b
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1270 -330 0 1 {name=l120 lab=vcc}
C {lab_pin.sym} 1230 -300 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 1270 -270 0 1 {name=l122 lab=dn}
C {lab_pin.sym} 1270 -300 0 1 {name=l123 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=D2c
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1520 -330 0 1 {name=l124 lab=vcc}
C {lab_pin.sym} 1480 -300 0 0 {name=l125 lab=vcc}
C {lab_pin.sym} 1520 -270 0 1 {name=l126 lab=dn}
C {lab_pin.sym} 1520 -300 0 1 {name=l127 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1750 -300 0 0 {name=D2d
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1770 -330 0 1 {name=l128 lab=vcc}
C {lab_pin.sym} 1730 -300 0 0 {name=l129 lab=vcc}
C {lab_pin.sym} 1770 -270 0 1 {name=l130 lab=dn}
C {lab_pin.sym} 1770 -300 0 1 {name=l131 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=S1a
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 20 -130 0 1 {name=l132 lab=op}
C {lab_pin.sym} -20 -100 0 0 {name=l133 lab=dp}
C {lab_pin.sym} 20 -70 0 1 {name=l134 lab=ie}
C {lab_pin.sym} 20 -100 0 1 {name=l135 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 -100 0 0 {name=S1b
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 270 -130 0 1 {name=l136 lab=op}
C {lab_pin.sym} 230 -100 0 0 {name=l137 lab=dp}
C {lab_pin.sym} 270 -70 0 1 {name=l138 lab=ie}
C {lab_pin.sym} 270 -100 0 1 {name=l139 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=S1c
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 520 -130 0 1 {name=l140 lab=op}
C {lab_pin.sym} 480 -100 0 0 {name=l141 lab=dp}
C {lab_pin.sym} 520 -70 0 1 {name=l142 lab=ie}
C {lab_pin.sym} 520 -100 0 1 {name=l143 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 750 -100 0 0 {name=S1d
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 770 -130 0 1 {name=l144 lab=op}
C {lab_pin.sym} 730 -100 0 0 {name=l145 lab=dp}
C {lab_pin.sym} 770 -70 0 1 {name=l146 lab=ie}
C {lab_pin.sym} 770 -100 0 1 {name=l147 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=S2a
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1020 -130 0 1 {name=l148 lab=on}
C {lab_pin.sym} 980 -100 0 0 {name=l149 lab=dn}
C {lab_pin.sym} 1020 -70 0 1 {name=l150 lab=ie}
C {lab_pin.sym} 1020 -100 0 1 {name=l151 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1250 -100 0 0 {name=S2b
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1270 -130 0 1 {name=l152 lab=on}
C {lab_pin.sym} 1230 -100 0 0 {name=l153 lab=dn}
C {lab_pin.sym} 1270 -70 0 1 {name=l154 lab=ie}
C {lab_pin.sym} 1270 -100 0 1 {name=l155 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -100 0 0 {name=S2c
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1520 -130 0 1 {name=l156 lab=on}
C {lab_pin.sym} 1480 -100 0 0 {name=l157 lab=dn}
C {lab_pin.sym} 1520 -70 0 1 {name=l158 lab=ie}
C {lab_pin.sym} 1520 -100 0 1 {name=l159 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1750 -100 0 0 {name=S2d
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1770 -130 0 1 {name=l160 lab=on}
C {lab_pin.sym} 1730 -100 0 0 {name=l161 lab=dn}
C {lab_pin.sym} 1770 -70 0 1 {name=l162 lab=ie}
C {lab_pin.sym} 1770 -100 0 1 {name=l163 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 -100 0 0 {name=SX1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 -130 0 1 {name=l952 lab=gnd}
C {lab_pin.sym} 1980 -100 0 0 {name=l953 lab=gnd}
C {lab_pin.sym} 2020 -70 0 1 {name=l954 lab=gnd}
C {lab_pin.sym} 2020 -100 0 1 {name=l955 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2250 -100 0 0 {name=SX2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2270 -130 0 1 {name=l956 lab=gnd}
C {lab_pin.sym} 2230 -100 0 0 {name=l957 lab=gnd}
C {lab_pin.sym} 2270 -70 0 1 {name=l958 lab=gnd}
C {lab_pin.sym} 2270 -100 0 1 {name=l959 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2500 -100 0 0 {name=SX3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 -130 0 1 {name=l960 lab=gnd}
C {lab_pin.sym} 2480 -100 0 0 {name=l961 lab=gnd}
C {lab_pin.sym} 2520 -70 0 1 {name=l962 lab=gnd}
C {lab_pin.sym} 2520 -100 0 1 {name=l963 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2750 -100 0 0 {name=SX4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2770 -130 0 1 {name=l964 lab=gnd}
C {lab_pin.sym} 2730 -100 0 0 {name=l965 lab=gnd}
C {lab_pin.sym} 2770 -70 0 1 {name=l966 lab=gnd}
C {lab_pin.sym} 2770 -100 0 1 {name=l967 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 50 0 0 {name=SX5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 20 0 1 {name=l968 lab=gnd}
C {lab_pin.sym} 1980 50 0 0 {name=l969 lab=gnd}
C {lab_pin.sym} 2020 80 0 1 {name=l970 lab=gnd}
C {lab_pin.sym} 2020 50 0 1 {name=l971 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2250 50 0 0 {name=SX6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2270 20 0 1 {name=l972 lab=gnd}
C {lab_pin.sym} 2230 50 0 0 {name=l973 lab=gnd}
C {lab_pin.sym} 2270 80 0 1 {name=l974 lab=gnd}
C {lab_pin.sym} 2270 50 0 1 {name=l975 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2500 50 0 0 {name=SX7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 20 0 1 {name=l976 lab=gnd}
C {lab_pin.sym} 2480 50 0 0 {name=l977 lab=gnd}
C {lab_pin.sym} 2520 80 0 1 {name=l978 lab=gnd}
C {lab_pin.sym} 2520 50 0 1 {name=l979 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2750 50 0 0 {name=SX8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2770 20 0 1 {name=l980 lab=gnd}
C {lab_pin.sym} 2730 50 0 0 {name=l981 lab=gnd}
C {lab_pin.sym} 2770 80 0 1 {name=l982 lab=gnd}
C {lab_pin.sym} 2770 50 0 1 {name=l983 lab=gnd}
T {SX1..SX8: Nx=1 dummies at both ends of the signal pair's four drawn rows, every terminal on gnd} 2000 -180 0 0 0.2 0.2 {}
T {signal pair QS1 = S1a..S1d, QS2 = S2a..S2d, tail IE (2.2..5.6 mA): 4 x Nx=5 per side, the
same emitter area as 2 x Nx=10 (loop resistance unchanged); 3 x Nx=10 took 0.3 dB more gain but half the bandwidth} 0 -180 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RL1a
w=2u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 70 0 0 {name=l938 lab=vcc}
C {lab_pin.sym} 500 130 0 0 {name=l939 lab=op}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RL1b
w=2u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 70 0 0 {name=l940 lab=vcc}
C {lab_pin.sym} 600 130 0 0 {name=l941 lab=op}
T {RL1 = RL1a + RL1b, RL2 = RL2a + RL2b, rppd 2u x 3.15u each (4u wide per side), about 220 ohm:
d = RL x 3.2 mA = 0.70 V keeps the quad's VCE between 0.45 V (slow_hot) and 1.5 V (cold) with signal;
pure rppd so d stays flat; split across the width, never the length} 500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 100 0 0 {name=RL2a
w=2u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 750 70 0 0 {name=l942 lab=vcc}
C {lab_pin.sym} 750 130 0 0 {name=l943 lab=on}
C {sg13g2_pr/rppd.sym} 850 100 0 0 {name=RL2b
w=2u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 70 0 0 {name=l944 lab=vcc}
C {lab_pin.sym} 850 130 0 0 {name=l945 lab=on}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RLX1
w=2u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 70 0 0 {name=l946 lab=gnd}
C {lab_pin.sym} 1000 130 0 0 {name=l947 lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RLX2
w=2u
l=3.15u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 70 0 0 {name=l948 lab=gnd}
C {lab_pin.sym} 1100 130 0 0 {name=l949 lab=gnd}
T {RLX1, RLX2: dummy segments at the ends of the load row, shorted to gnd} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=CN1a
model=npn13G2
spiceprefix=X
Nx=9
}
C {lab_pin.sym} 20 670 0 1 {name=l1200 lab=op}
C {lab_pin.sym} -20 700 0 0 {name=l1201 lab=dn}
C {lab_pin.sym} 20 730 0 1 {name=l1202 lab=e_cn1a}
C {lab_pin.sym} 20 700 0 1 {name=l1203 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 700 0 0 {name=CN1b
model=npn13G2
spiceprefix=X
Nx=9
}
C {lab_pin.sym} 270 670 0 1 {name=l1204 lab=op}
C {lab_pin.sym} 230 700 0 0 {name=l1205 lab=dn}
C {lab_pin.sym} 270 730 0 1 {name=l1206 lab=e_cn1b}
C {lab_pin.sym} 270 700 0 1 {name=l1207 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 700 0 0 {name=CN1c
model=npn13G2
spiceprefix=X
Nx=9
}
C {lab_pin.sym} 520 670 0 1 {name=l1208 lab=op}
C {lab_pin.sym} 480 700 0 0 {name=l1209 lab=dn}
C {lab_pin.sym} 520 730 0 1 {name=l1210 lab=e_cn1c}
C {lab_pin.sym} 520 700 0 1 {name=l1211 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 750 700 0 0 {name=CN2a
model=npn13G2
spiceprefix=X
Nx=9
}
C {lab_pin.sym} 770 670 0 1 {name=l1212 lab=on}
C {lab_pin.sym} 730 700 0 0 {name=l1213 lab=dp}
C {lab_pin.sym} 770 730 0 1 {name=l1214 lab=e_cn2a}
C {lab_pin.sym} 770 700 0 1 {name=l1215 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 700 0 0 {name=CN2b
model=npn13G2
spiceprefix=X
Nx=9
}
C {lab_pin.sym} 1020 670 0 1 {name=l1216 lab=on}
C {lab_pin.sym} 980 700 0 0 {name=l1217 lab=dp}
C {lab_pin.sym} 1020 730 0 1 {name=l1218 lab=e_cn2b}
C {lab_pin.sym} 1020 700 0 1 {name=l1219 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1250 700 0 0 {name=CN2c
model=npn13G2
spiceprefix=X
Nx=9
}
C {lab_pin.sym} 1270 670 0 1 {name=l1220 lab=on}
C {lab_pin.sym} 1230 700 0 0 {name=l1221 lab=dp}
C {lab_pin.sym} 1270 730 0 1 {name=l1222 lab=e_cn2c}
C {lab_pin.sym} 1270 700 0 1 {name=l1223 lab=gnd}
T {CN1a..CN2c: neutralisation by the base-collector junctions of Nx=9 dummies, emitter open.
Each junction sits at the VCB of the signal device it cancels, so CN follows Cmu over the HBT
corners and temperature. 3 x Nx=9 a side holds 5.13 GHz at slow_hot on the extracted core.
An emitter tied to its base sent the fast_hot operating point to the transient start.} 0 600 0 0 0.2 0.2 {}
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
T {anti-parallel diode-connected Nx=1 between op and on: they bound the rising side
under overdrive, one VBE above the falling side} 560 260 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=K3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 470 0 1 {name=l164 lab=vcc}
C {lab_pin.sym} -20 500 0 0 {name=l165 lab=vk}
C {lab_pin.sym} 20 530 0 1 {name=l166 lab=op}
C {lab_pin.sym} 20 500 0 1 {name=l167 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 500 0 0 {name=K4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 270 470 0 1 {name=l168 lab=vcc}
C {lab_pin.sym} 230 500 0 0 {name=l169 lab=vk}
C {lab_pin.sym} 270 530 0 1 {name=l170 lab=on}
C {lab_pin.sym} 270 500 0 1 {name=l171 lab=gnd}
T {catch clamps K3, K4: base on VK, which the top ties to VBB, where they stay off;
a VK from a replica of the quad's emitter node left some mismatch samples without
an operating point (design notes, Catch clamps); Nx=1, least capacitance} 310 460 0 0 0.2 0.2 {}
