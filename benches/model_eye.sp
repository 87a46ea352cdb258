celsiusflat-vga model eye: the model alone at code 15, 10 Gb/s PRBS7
* The drive is set for 400 mVppd out from the model's gain at 100 MHz (taken with the data
* source at zero), then corrected once by a short transient of eight-bit runs, as in the
* transistors' eye, and the PRBS transient writes model_eye.dat (time, data, output) for
* meas/eye.tcl.
.include $ROOT/benches/model_fixture.spice
.include $ROOT/benches/prbs7.spice
VAC vd vdata dc 0 ac 1
EVD vdata vruns prbs 0 0
* runs of eight ones and eight zeros for the level's correction, off in the eye itself
VRUNS runs 0 pulse(-0.5 0.5 400p 20p 20p 780p 1600p)
ERUNS vruns 0 runs 0 0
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
* the settled levels: the last 200 ps of each run, 580 ps after its edge
alter @eruns[gain] = $drive
tran 5p 2.8n 0 5p
let vod = v(outp) - v(outn)
meas tran high1 avg vod from=1.0n to=1.2n
meas tran low avg vod from=1.8n to=2.0n
meas tran high2 avg vod from=2.6n to=2.8n
let level = (high1 + high2)/2 - low
let drive = $drive*0.4/level
echo "settled level $&level V at the small-signal drive, drive $&drive V per V of data"
alter @eruns[gain] = 0
alter @evd[gain] = $&drive
save prbs outp outn
tran 5p 14.3n 0 5p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames=false
wrdata model_eye.dat v(prbs) vod
.endc
.end
