* The leaf cells, netlisted by xschem (make netlist). Sign-off supplies its own copy of
* these cells, so it drops this file's definitions; flow/sim.sh and the command benches
* use them as they are.
.include $ROOT/netlist/vga_core.spice
.include $ROOT/netlist/vga_unit.spice
.include $ROOT/netlist/vga_follower.spice
.include $ROOT/netlist/vga_bias.spice
.include $ROOT/netlist/vga_por.spice
.include $ROOT/netlist/vga_pulldown.spice
