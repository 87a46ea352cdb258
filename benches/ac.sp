celsiusflat-vga ac bench: -3 dB bandwidth at the highest code
* The whole VGA at transistor level, code 15 (benches/fixed_code.sh sets the code; make sim
* runs it at every code), 1 V differential AC at the source (50 ohm
* per leg, 50 fF per output leg). Writes ac.dat (frequency, differential gain in dB);
* meas/bandwidth.tcl, the bench's post, prints gain_lf_db, peaking_db and bw_ghz.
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
save outp outn
ac dec 40 100meg 40g
let gdb = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames=false
wrdata ac.dat gdb
.endc
.end
