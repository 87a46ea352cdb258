v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_unit: one 50 uA steering unit of two 25 uA halves (control converter of celsiusflat-vga)} -440 -260 0 0 0.4 0.4 {}
T {t = 1: both halves to a.  t = 0: half 1 to b1, half 2 to b2.  Switch gates swing 0 / vsw (drivers on the vsw rail).} -440 -220 0 0 0.3 0.3 {}
T {Both gates come from t through two cross-coupled NAND gates: a gate falls only once the other is high, so the sink's drain is never left open.} -440 -160 0 0 0.3 0.3 {}
T {Junction areas from the widths, one finger each: as = ad = w x 0.34 um, ps = pd = 2 (w + 0.34 um).} -440 -190 0 0 0.3 0.3 {}
T {half 1} 100 -90 0 0 0.35 0.35 {}
T {half 2} 1000 -90 0 0 0.35 0.35 {}
T {drivers (vsw rail)} 100 410 0 0 0.35 0.35 {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=t}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=a}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=b1}
C {iopin.sym} -400 0 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 40 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 80 0 0 {name=p6 lab=vsw}
C {iopin.sym} -400 120 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ga}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {switch to a: short for speed and small gate charge;
cascodes the sink, its source held at 0.25 V by vsw} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=b1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=tb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=gnd}
T {switch to b1: same size as MA1,
so the sink sees the same drain on either side} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MS1
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=gnd}
T {sink 25 uA: long (l=2u, 8 um2) for matching,
sigma(unit) 0.75-0.77 % (40 units, mos_tt_mismatch, 3 seeds)} 290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MA2
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ga}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=gnd}
T {switch to a: as MA1} 990 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MB2
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=b2}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=tb}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=gnd}
T {switch to b2: as MB1} 1390 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MS2
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 170 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 1080 200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1120 230 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1120 200 0 1 {name=l24 lab=gnd}
T {sink 25 uA: as MS1, a separate device
so the two halves mismatch independently} 1190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=vsw}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=t}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=tn}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=vsw}
T {input inverter: near minimum, off for t at
DVDD (1.08 V and up) since vsw is below it} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l29 lab=tn}
C {lab_pin.sym} -20 700 0 0 {name=l30 lab=t}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 20 700 0 1 {name=l32 lab=gnd}
T {drives two gates only} 90 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MPA
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 470 0 1 {name=l33 lab=vsw}
C {lab_pin.sym} 480 500 0 0 {name=l34 lab=tn}
C {lab_pin.sym} 520 530 0 1 {name=l35 lab=ga}
C {lab_pin.sym} 520 500 0 1 {name=l36 lab=vsw}
T {NAND (tn, tb) to ga: pull-ups as the
inverters they replace} 590 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPAB
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 470 0 1 {name=l37 lab=vsw}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=tb}
C {lab_pin.sym} 820 530 0 1 {name=l39 lab=ga}
C {lab_pin.sym} 820 500 0 1 {name=l40 lab=vsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MNA
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p ad=0.204p ps=1.88u pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 670 0 1 {name=l41 lab=ga}
C {lab_pin.sym} 480 700 0 0 {name=l42 lab=tn}
C {lab_pin.sym} 520 730 0 1 {name=l43 lab=na}
C {lab_pin.sym} 520 700 0 1 {name=l44 lab=gnd}
T {series pair at twice the inverter width,
so ga falls about as fast as it did} 590 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MNAB
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p ad=0.204p ps=1.88u pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 870 0 1 {name=l45 lab=na}
C {lab_pin.sym} 480 900 0 0 {name=l46 lab=tb}
C {lab_pin.sym} 520 930 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 520 900 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPB
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 470 0 1 {name=l49 lab=vsw}
C {lab_pin.sym} 1280 500 0 0 {name=l50 lab=t}
C {lab_pin.sym} 1320 530 0 1 {name=l51 lab=tb}
C {lab_pin.sym} 1320 500 0 1 {name=l52 lab=vsw}
T {NAND (t, ga) to tb: the same sizes,
so both gates move alike} 1390 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPBA
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 470 0 1 {name=l53 lab=vsw}
C {lab_pin.sym} 1580 500 0 0 {name=l54 lab=ga}
C {lab_pin.sym} 1620 530 0 1 {name=l55 lab=tb}
C {lab_pin.sym} 1620 500 0 1 {name=l56 lab=vsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MNB
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p ad=0.204p ps=1.88u pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 670 0 1 {name=l57 lab=tb}
C {lab_pin.sym} 1280 700 0 0 {name=l58 lab=t}
C {lab_pin.sym} 1320 730 0 1 {name=l59 lab=nb}
C {lab_pin.sym} 1320 700 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MNBA
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p ad=0.204p ps=1.88u pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 870 0 1 {name=l61 lab=nb}
C {lab_pin.sym} 1280 900 0 0 {name=l62 lab=ga}
C {lab_pin.sym} 1320 930 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 1320 900 0 1 {name=l64 lab=gnd}
