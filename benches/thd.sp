celsiusflat-vga thd bench: distortion at 400 mVppd differential out, 1 GHz, highest code
* The whole VGA at transistor level, code 15, a 1 GHz sine from the 50 ohm source. The
* source amplitude vin_pk is set for 400 mVppd differential out at the typical gain of
* code 15 (17.4 dB, gain bench at typ) plus about 3 %, so every corner is driven to about
* 400 mVppd or more; meas/thd.tcl, the bench's post, prints the level it found
* (vout_ppd) with thd_db, hd2_db and hd3_db over the last 4 periods of tran.dat.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param vin_pk=28m
VD vd 0 sin(0 {vin_pk} 1g 0 0 0)
VG0 g0 0 dc {dvdd}
VG1 g1 0 dc {dvdd}
VG2 g2 0 dc {dvdd}
VG3 g3 0 dc {dvdd}
.option method=gear
.control
set num_threads=1
save outp outn
tran 5p 7n 0 5p
linearize
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames=false
wrdata tran.dat vod
.endc
.end
