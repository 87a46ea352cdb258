celsiusflat-vga mc bench: output offset of the gain path, untrimmed
* The whole VGA at transistor level, code 15 (the highest gain, so the largest output
* offset), no signal: the differential output at the operating point. Run with mismatch
* (30 fixed seeds) it gives the offset's spread. Prints out_offset_mv.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
VD vd 0 dc 0
VG0 g0 0 dc {dvdd}
VG1 g1 0 dc {dvdd}
VG2 g2 0 dc {dvdd}
VG3 g3 0 dc {dvdd}
* load strobe, as in the decoder run that fixed the outputs (benches/fixed_code.sh)
VLD ld 0 pulse(0 {dvdd} 0.3n 50p 50p 0.4n)
.control
set num_threads=1
op
let off = (v(outp) - v(outn))*1000
echo "out_offset_mv = $&off"
.endc
.end
