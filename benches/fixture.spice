* Bench fixture for celsiusflat_vga: supplies, reference current, the source's 50 ohm
* legs, the limiting stage's input as 50 fF per output leg, and the gain-code pins.
* Each bench includes the leaf cells (benches/cells.spice) before this file, and adds its
* own differential source VD (node vd: the source's open-circuit differential voltage,
* split symmetrically about the common mode by ESP and ESN), code sources VG0..VG3 (nodes
* g0..g3; 0 or {dvdd}) and the load strobe VLD (node ld), with a rising edge after each code
* change where the decoder runs. The input common mode is VCC - 0.85 V + vcm_off.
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
XDUT inp inn outp outn g0 g1 g2 g3 ld iref vcc dvdd 0 celsiusflat_vga
CLP outp 0 50f
CLN outn 0 50f
* Starting guesses for the bias's operating point: its reference and cascode feed each
* other, so it could start from its all-off state, and gmin and source stepping failed at
* 125 C and 2.625 V without them. Only the bias nodes are guessed: guesses on the core's
* nodes, right for one code, stopped the solver at code 15 with some mismatch samples.
.nodeset v(iref)=0.5 v(xdut.vbn)=0.5 v(xdut.vsw)=0.8 v(xdut.vbf)=1.18 v(xdut.xbias.xqbb.t)=0
