celsiusflat-vga wiring bench: operating point of the whole VGA at one code
* The whole VGA at transistor level with no signal, the code set by benches/fixed_code.sh,
* and the core's schematic with an ammeter in series with every terminal that the table of
* the core's DC connections names (benches/wiring.sh). Writes every vector of the operating
* point to wiring_op.raw (ASCII).
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
VD vd 0 dc 0
VG0 g0 0 dc 0
VG1 g1 0 dc 0
VG2 g2 0 dc 0
VG3 g3 0 dc 0
VLD ld 0 dc 0
.control
set num_threads=1
op
set filetype=ascii
write wiring_op.raw
.endc
.end
