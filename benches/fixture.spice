* Bench fixture for celsiusflat_vga: supplies, reference current, the source's 50 ohm
* legs, the limiting stage's input as 50 fF per output leg, and the gain-code pins.
* Each bench includes the leaf cells (benches/cells.spice) before this file, and adds its
* own differential source VD (node vd: the source's open-circuit differential voltage,
* split symmetrically about the common mode by ESP and ESN) and code sources VG0..VG3
* (nodes g0..g3; 0 or {dvdd}). The input common mode is VCC - 0.85 V + vcm_off.
* Each bench also includes the decoder, spice/vga_decoder.spice, before this file. The
* decoder runs in Icarus through d_cosim, which runs once per ngspice process and moves
* its outputs only as transient time advances: a deck holds one transient and steps the
* code inside it; an analysis at an operating point runs through benches/fixed_code.sh.
.include $ROOT/spice/vga_ctrl.spice
.include $ROOT/spice/celsiusflat_vga.spice
VCC vcc 0 {vdd}
VDVDD dvdd 0 {dvdd}
IREF vcc iref 100u
.param vcm_off=0
VCM cm 0 dc {vdd-0.85+vcm_off}
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp inp 50 noisy=0 ; the source's 50 ohm legs: their noise is the source's, not the VGA's
RSN sn inn 50 noisy=0
XDUT inp inn outp outn g0 g1 g2 g3 iref vcc dvdd 0 celsiusflat_vga
CLP outp 0 50f
CLN outn 0 50f
* Starting guesses for the operating point, from the typical one and the supply: without
* them gmin and source stepping fail at 125 C and 2.625 V (the emitter nodes then sit
* 0.2 V above their typical place), and the bias, whose reference and cascode feed each
* other, could start from its all-off state.
.nodeset v(iref)=0.5 v(xdut.vbn)=0.5 v(xdut.vsw)=0.8 v(xdut.vbf)=1.18 v(xdut.xbias.xqbb.t)=0
.nodeset v(xdut.vbb)={vdd-0.78} v(xdut.xcore.dp)={vdd-0.78} v(xdut.xcore.dn)={vdd-0.78}
.nodeset v(xdut.op)={vdd-0.72} v(xdut.on)={vdd-0.72} v(xdut.xfol.cf)={vdd-0.7}
.nodeset v(xdut.ie)={vdd-1.45} v(xdut.ix)={vdd-1.5} v(xdut.ibp)={vdd-1.6} v(xdut.ibn)={vdd-1.6}
.nodeset v(xdut.xctrl.dump)={vdd-1.45} v(xdut.xctrl.dc)={vdd-0.75} v(outp)={vdd-1.5} v(outn)={vdd-1.5}
