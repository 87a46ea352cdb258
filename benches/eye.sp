celsiusflat-vga eye bench: the whole VGA at code 15, 10 Gb/s PRBS7
* The transistors with the decoder's outputs fixed at code 15 (benches/fixed_code.sh), the
* same PRBS7 source as the model's eye. The drive is set for 400 mVppd out from the gain at
* 100 MHz at this corner (taken with the data source at zero), then corrected once by a
* short transient of eight-bit runs, whose settled levels see what the PRBS sees (the
* compression, and the HBTs' self-heating held at the operating point). The PRBS transient
* then writes eye.dat (time, data, output) for meas/eye.tcl, which prints the settled
* level reached.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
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
.option method=gear
* KLU, as the thd and vce decks (design notes, "Matrix fill-in of the transients")
.option klu
.control
set num_threads=1
save outp outn prbs
ac lin 1 100meg 100meg
let gain = mag(v(outp) - v(outn))
let drive = 0.4/gain
set drive = "$&drive"
echo "gain at 100 MHz $&gain, drive $&drive V per V of data for 400 mVppd out"
* the settled levels: the last 200 ps of each run, 580 ps after its edge
alter @eruns[gain] = $drive
tran 5p 2.8n 0 10p
let vod = v(outp) - v(outn)
meas tran high1 avg vod from=1.0n to=1.2n
meas tran low avg vod from=1.8n to=2.0n
meas tran high2 avg vod from=2.6n to=2.8n
let level = (high1 + high2)/2 - low
let drive = $drive*0.4/level
echo "settled level $&level V at the small-signal drive, drive $&drive V per V of data"
alter @eruns[gain] = 0
alter @evd[gain] = $&drive
* steps of at most 10 ps, half of an edge: 5 ps moved the typ eye by 0.3 mV and 0.003 UI
* at twice the time
tran 5p 14.3n 0 10p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames=false
wrdata eye.dat v(prbs) vod
.endc
.end
