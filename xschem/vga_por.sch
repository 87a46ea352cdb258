v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_por: power-on reset of the gain-code register, on DVDD (celsiusflat-vga)} -440 -300 0 0 0.4 0.4 {}
T {por_n is low until DVDD passes the trip of the divider and sense device (0.76 to 0.90 V over the corners),
then stays low for the RD x CD delay (130 to 450 ns) and rises with DVDD.  Once released, RLB comes into
the load: the static current falls to about 2 uA and DVDD must drop 0.2 to 0.3 V below the trip to reset again.
Junction areas from the widths, one finger each: as = ad = w x 0.34 um, ps = pd = 2 (w + 0.34 um).} -440 -260 0 0 0.3 0.3 {}
T {detector} 100 -90 0 0 0.35 0.35 {}
T {delay and output} 1300 -90 0 0 0.35 0.35 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=dvdd}
C {opin.sym} -380 -80 0 0 {name=p2 lab=por_n}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RT
w=0.5u
l=260u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=s}
T {divider top: with RB, s = 0.54 DVDD; one material,
so the ratio holds over temperature and corner;
rhigh keeps 2 Mohm (0.6 uA) short} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RB
w=0.5u
l=300u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=s}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=gnd}
T {divider bottom: as RT} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN
l=4.5u
w=1.5u
ng=1
m=1
as=0.51p ad=0.51p ps=3.68u pd=3.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=det}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=s}
C {lab_pin.sym} 20 430 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=gnd}
T {sense device: W/L = 1/3 at the 2.5 uA that RL gives at the trip,
where the fall of VT with temperature and the fall of mobility
nearly cancel; long, away from short-channel VT roll-off} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RLB
w=0.5u
l=150u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=dvdd}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=x}
T {450 kohm in the load once released (MB off):
2 uA static, and the hysteresis} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=x}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=good}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=dvdd}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=dvdd}
T {shorts RLB until good rises: small, its
on-resistance far below RLB from 0.7 V up} 990 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RL
w=0.5u
l=300u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 170 0 0 {name=l15 lab=x}
C {lab_pin.sym} 600 230 0 0 {name=l16 lab=det}
T {170 kohm load of MN: sets the trip current (2.5 uA);
rppd, since rhigh's -2200 ppm/K moved the trip
by 0.3 V over temperature, and its corners by 0.2 V} 690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP1
l=0.5u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 430 0 1 {name=l17 lab=good}
C {lab_pin.sym} 580 400 0 0 {name=l18 lab=det}
C {lab_pin.sym} 620 370 0 1 {name=l19 lab=dvdd}
C {lab_pin.sym} 620 400 0 1 {name=l20 lab=dvdd}
T {first inverter: squares up det; l=0.5u
keeps its crowbar current low on a slow ramp} 690 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN1
l=0.5u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 1 {name=l21 lab=good}
C {lab_pin.sym} 580 600 0 0 {name=l22 lab=det}
C {lab_pin.sym} 620 630 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 620 600 0 1 {name=l24 lab=gnd}
T {as MP1} 690 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RD
w=0.5u
l=150u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -30 0 0 {name=l25 lab=good}
C {lab_pin.sym} 1300 30 0 0 {name=l26 lab=dly}
T {delay: 450 kohm x 0.94 pF = 0.42 us, so por_n
rises 0.13 to 0.45 us after good over the corners} 1390 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CD
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 170 0 0 {name=l27 lab=dly}
C {lab_pin.sym} 1300 230 0 0 {name=l28 lab=gnd}
T {0.94 pF (25u x 25u): the delay's capacitor} 1390 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MP2
l=0.5u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 430 0 1 {name=l29 lab=dlyb}
C {lab_pin.sym} 1280 400 0 0 {name=l30 lab=dly}
C {lab_pin.sym} 1320 370 0 1 {name=l31 lab=dvdd}
C {lab_pin.sym} 1320 400 0 1 {name=l32 lab=dvdd}
T {second inverter: its input ramps slowly,
so l=0.5u as MP1} 1390 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MN2
l=0.5u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 570 0 1 {name=l33 lab=dlyb}
C {lab_pin.sym} 1280 600 0 0 {name=l34 lab=dly}
C {lab_pin.sym} 1320 630 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 1320 600 0 1 {name=l36 lab=gnd}
T {as MP2} 1390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 430 0 1 {name=l37 lab=por_n}
C {lab_pin.sym} 1880 400 0 0 {name=l38 lab=dlyb}
C {lab_pin.sym} 1920 370 0 1 {name=l39 lab=dvdd}
C {lab_pin.sym} 1920 400 0 1 {name=l40 lab=dvdd}
T {output driver: the register's reset net,
about 0.1 pF, in under 1 ns} 1990 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
as=0.34p ad=0.34p ps=2.68u pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 570 0 1 {name=l41 lab=por_n}
C {lab_pin.sym} 1880 600 0 0 {name=l42 lab=dlyb}
C {lab_pin.sym} 1920 630 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 1920 600 0 1 {name=l44 lab=gnd}
T {holds por_n low from a few hundred mV of
DVDD up to the release} 1990 560 0 0 0.2 0.2 {}
