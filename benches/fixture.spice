* Bench fixture for celsiusflat_vga: supplies, reference current, the source's 50 ohm
* legs, the limiting stage's input as 50 fF per output leg, and the gain-code pins.
* Each bench includes the leaf cells (benches/cells.spice) before this file, and adds its
* own differential source VD (node vd: the source's open-circuit differential voltage,
* split symmetrically about the common mode by ESP and ESN) and code sources VG0..VG3
* (nodes g0..g3; 0 or {dvdd}). The input common mode is VCC - 0.85 V + vcm_off.
* The decoder runs in Icarus through d_cosim, which runs once per ngspice process: a deck
* holds one analysis, and steps the code inside a transient where it needs several codes.
.include $ROOT/spice/vga_decoder.spice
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
