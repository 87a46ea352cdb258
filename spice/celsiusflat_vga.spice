* celsiusflat_vga: the whole VGA (architecture, "Block diagram" and "Ports").
* Leaf cells come from netlist/ (xschem); the converter from spice/vga_ctrl.spice.
.subckt celsiusflat_vga inp inn outp outn g0 g1 g2 g3 ld iref vcc dvdd gnd
Xbias iref vbn vsw vbb vbf vcc gnd vga_bias
Xpor dvdd por_n gnd vga_por
Xpins g0 g1 g2 g3 ld gnd vga_pulldown
Xctrl g0 g1 g2 g3 ld por_n ie ibp ibn ix vbn vsw vbb vcc dvdd gnd vga_ctrl
Xcore inp inn op on ie ibp ibn ix vbb vbb vcc gnd vga_core ; catch clamps on VBB: off (design notes, "Catch clamps")
Xfol op on outp outn vbf vcc gnd vga_follower
* estimated wiring outside the core; the core's own wiring is in its schematic (Cw_op,
* Cw_on) or, once drawn, in its extraction
Cw_op_out op  gnd 6f   ; outside: core edge to the followers, about 60 um of M3
Cw_on_out on  gnd 6f
Cw_ie_out ie  gnd 20f  ; outside: core to the unit array (long, wide)
Cw_ix_out ix  gnd 20f
Cw_bp_out ibp gnd 15f
Cw_bn_out ibn gnd 15f
Cw_por por_n gnd 100f  ; reset net to the register's flops, with their pins
.ends celsiusflat_vga
