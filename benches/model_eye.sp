celsiusflat-vga model eye: the model alone at code 15, 10 Gb/s PRBS7
* The drive is set for 400 mVppd out from the model's gain at 100 MHz (taken with the data
* source at zero) and corrected for the compression of the settled levels, then the
* transient writes model_eye.dat (time, data, output) for meas/eye.tcl.
.include $ROOT/benches/model_fixture.spice
.include $ROOT/benches/prbs7.spice
VAC vd vdata dc 0 ac 1
EVD vdata 0 prbs 0 0
VG0 g0 0 dc {dvdd}
VG1 g1 0 dc {dvdd}
VG2 g2 0 dc {dvdd}
VG3 g3 0 dc {dvdd}
* LD held high: the model's operating point then holds the code on G as loaded
VLD ld 0 dc {dvdd}
.control
pre_osdi $ROOT/build/model/celsiusflat_vga.osdi
set num_threads=1
ac lin 1 100meg 100meg
let gain = mag(v(outp) - v(outn))
let drive = 0.4/gain
set drive = "$&drive"
echo "model gain at 100 MHz $&gain, drive $&drive V per V of data for 400 mVppd out"
alter @evd[gain] = $drive
* the settled levels: a DC sweep of the series source from the data's first bit to its
* other level, and the drive scaled once for the compression that the sweep shows
dc vac 0 $drive $drive
let vdc = v(outp) - v(outn)
let level = vdc[1] - vdc[0]
let drive = $drive*0.4/level
echo "settled level $&level V at the small-signal drive, drive $&drive V per V of data"
alter vac dc = 0
alter @evd[gain] = $&drive
save prbs outp outn
tran 5p 14.3n 0 5p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames=false
wrdata model_eye.dat v(prbs) vod
.endc
.end
