v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_core: the drawn block of celsiusflat-vga: input pair and Gilbert gain cell} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=on}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=ie}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ibp}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=ibn}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=ix}
C {ipin.sym} -400 20 0 0 {name=p9 lab=vbb}
C {ipin.sym} -400 40 0 0 {name=p12 lab=vk}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 100 0 0 {name=p11 lab=gnd}
C {vga_input.sym} 0 -200 0 0 {name=xin}
C {lab_pin.sym} -100 -260 0 0 {name=l12 lab=inp}
C {lab_pin.sym} -100 -220 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 100 -260 0 1 {name=l14 lab=dp}
C {lab_pin.sym} 100 -220 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 100 -180 0 1 {name=l16 lab=ibp}
C {lab_pin.sym} 100 -140 0 1 {name=l17 lab=ibn}
C {lab_pin.sym} 0 -90 0 0 {name=l18 lab=gnd}
C {vga_gaincell.sym} 500 -200 0 0 {name=xgc}
C {lab_pin.sym} 400 -280 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 400 -240 0 0 {name=l20 lab=dn}
C {lab_pin.sym} 600 -280 0 1 {name=l21 lab=op}
C {lab_pin.sym} 600 -240 0 1 {name=l22 lab=on}
C {lab_pin.sym} 600 -200 0 1 {name=l23 lab=ie}
C {lab_pin.sym} 600 -160 0 1 {name=l24 lab=ix}
C {lab_pin.sym} 400 -160 0 0 {name=l25 lab=vbb}
C {lab_pin.sym} 400 -120 0 0 {name=l28 lab=vk}
C {lab_pin.sym} 500 -330 0 0 {name=l26 lab=vcc}
C {lab_pin.sym} 500 -70 0 0 {name=l27 lab=gnd}
C {capa.sym} 700 -300 0 0 {name=Cw_op
m=1
value=4f
footprint=1206
device="wire load"
lvs_ignore=open}
C {lab_pin.sym} 700 -330 0 0 {name=l29 lab=op}
C {lab_pin.sym} 700 -270 0 0 {name=l30 lab=gnd}
C {capa.sym} 850 -300 0 0 {name=Cw_on
m=1
value=4f
footprint=1206
device="wire load"
lvs_ignore=open}
C {lab_pin.sym} 850 -330 0 0 {name=l31 lab=on}
C {lab_pin.sym} 850 -270 0 0 {name=l32 lab=gnd}
T {Cw_op, Cw_on: estimated wiring of op and on inside the core (RL, quad and clamps).
Simulation only: lvs_ignore keeps them out of the LVS netlist, and the extracted core replaces them.} 700 -420 0 0 0.2 0.2 {}
