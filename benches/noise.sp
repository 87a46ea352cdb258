celsiusflat-vga noise bench: input-referred noise at 1 GHz, highest code
* The whole VGA at transistor level, code 15. The 50 ohm source legs are in the circuit
* (they set the input's impedance) but their noise is left out (noisy=0 in the fixture),
* so the input-referred density is the VGA's alone. Prints vn_in_nv (nV/rtHz at 1 GHz,
* referred to the source's open-circuit differential voltage VD).
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
VD vd 0 dc 0 ac 1
VG0 g0 0 dc {dvdd}
VG1 g1 0 dc {dvdd}
VG2 g2 0 dc {dvdd}
VG3 g3 0 dc {dvdd}
* load strobe, as in the decoder run that fixed the outputs (benches/fixed_code.sh)
VLD ld 0 pulse(0 {dvdd} 0.3n 50p 50p 0.4n)
.control
set num_threads=1
noise v(outp,outn) vd dec 10 1g 1g
setplot noise1
let vn = inoise_spectrum*1e9
echo "vn_in_nv = $&vn"
.endc
.end
