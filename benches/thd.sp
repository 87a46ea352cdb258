celsiusflat-vga thd bench: distortion at 400 mVppd differential out, 1 GHz, highest code
* The whole VGA at transistor level, code 15 (benches/fixed_code.sh holds the decoder's
* outputs fixed, so the deck can run more than one transient), a 1 GHz sine from the 50 ohm
* source. A short run at a small level gives the gain at 1 GHz at this corner, the drive is
* scaled from it for 400 mVppd differential out, then the distortion run (run again at a
* rescaled drive where compression left it off) writes tran.dat.
* meas/thd.tcl, the bench's post, prints the level reached (vout_ppd, mVppd) with thd_db,
* hd2_db and hd3_db over its last 4 periods.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param vin_small=5m
.csparam vin_small={vin_small}
VD vd 0 sin(0 {vin_small} 1g 0 0 0)
VG0 g0 0 dc {dvdd}
VG1 g1 0 dc {dvdd}
VG2 g2 0 dc {dvdd}
VG3 g3 0 dc {dvdd}
* load strobe, as in the decoder run that fixed the outputs (benches/fixed_code.sh)
VLD ld 0 pulse(0 {dvdd} 0.3n 50p 50p 0.4n)
.option method=gear
* KLU, whose fill-reducing order does not hang on pivot values: with Sparse 1.3 one
* slow_hot transient of a faulty circuit spent 397 of its 461 s factoring, with the same
* time points and iterations that took 34 s on the good circuit (design notes, "Matrix
* fill-in of the transients")
.option klu
.control
set num_threads=1
save outp outn

* small level: the peak-to-peak of the third period
tran 5p 3n 0 5p
linearize
let vod = v(outp) - v(outn)
let third = vod[400,600]
let small_ppd = vecmax(third) - vecmin(third)
let gain_1g_db = db(small_ppd/(2*vin_small))
let vin_pk = vin_small*0.4/small_ppd
echo "small level: $&vin_small V peak in, gain at 1 GHz $&gain_1g_db dB, drive for 400 mVppd out $&vin_pk V peak"
set drive = "$&vin_pk"

* the distortion run
alter @vd[sin] = [ 0 $&vin_pk 1g 0 0 0 ]
tran 5p 7n 0 5p
linearize
let vod = v(outp) - v(outn)

* once more at a rescaled drive where compression left the level over 1 % off (half the
* level row's 2 %), the level being the fundamental over the last four periods as
* meas/thd.tcl takes it
let last = vod[600,1399]
let phase = 2*pi*1e9*time[600,1399]
let level = 4*sqrt(mean(last*cos(phase))^2 + mean(last*sin(phase))^2)
echo "distortion run: $drive V peak in, $&level V peak-to-peak out"
if abs(level - 0.4) > 0.004
  let vin_pk = $drive*0.4/level
  echo "rescaled run: $&vin_pk V peak in"
  alter @vd[sin] = [ 0 $&vin_pk 1g 0 0 0 ]
  tran 5p 7n 0 5p
  linearize
  let vod = v(outp) - v(outn)
end
set wr_singlescale
set wr_vecnames=false
wrdata tran.dat vod
.endc
.end
