celsiusflat-vga code-step bench: gain settling and output common mode on code changes
* The whole VGA at transistor level with the decoder live in Icarus (d_cosim), loading
* each code on LD. G's bits arrive over 300 ps (bit 3 first), the last 1 ns before LD
* rises, as the logic's pin timing asks. Code 0 is loaded at 0.5 ns and settles; then
* 0 to 15 at 15 ns, 15 to 0 at 25 ns, 7 at 35 ns (not judged), 7 to 8 at 45 ns and 8 to 7
* at 55 ns, to 65 ns. A 1 GHz sine from the 50 ohm source is set for 400 mVppd out at
* the higher code of each pair: drive_15 until 35 ns, drive_8 after (benches/code_step.sh
* finds both with the decoder's outputs fixed). Writes step.dat (time, differential
* output, common mode) for meas/code_step.tcl, and each hold's steered-unit count.
* With quiet = 1 the same steps run with no signal and holds of 5 ns, and the deck prints
* the common mode's peak after each judged step (cm_peak_mv_k), from its value over the
* last nanosecond of the hold: the limiting stage sees the peak, which a one-period mean
* hides.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param drive_8=20m drive_15=10m quiet=0
.csparam quiet={quiet}
VAMP amp 0 pwl(0 {drive_15*(1 - quiet)} 35n {drive_15*(1 - quiet)} 36n {drive_8*(1 - quiet)})
BVD vd 0 v = v(amp)*sin(2*pi*1e9*time)

* code and load strobe
.param dv={dvdd}
.if (quiet == 0)
VG3 g3 0 pwl(0 0  13.70n 0 13.72n {dv}  23.70n {dv} 23.72n 0  43.70n 0 43.72n {dv}  53.70n {dv} 53.72n 0)
VG2 g2 0 pwl(0 0  13.80n 0 13.82n {dv}  23.80n {dv} 23.82n 0  33.80n 0 33.82n {dv}  43.80n {dv} 43.82n 0  53.80n 0 53.82n {dv})
VG1 g1 0 pwl(0 0  13.90n 0 13.92n {dv}  23.90n {dv} 23.92n 0  33.90n 0 33.92n {dv}  43.90n {dv} 43.92n 0  53.90n 0 53.92n {dv})
VG0 g0 0 pwl(0 0  14.00n 0 14.02n {dv}  24.00n {dv} 24.02n 0  34.00n 0 34.02n {dv}  44.00n {dv} 44.02n 0  54.00n 0 54.02n {dv})
VLD ld 0 pwl(0 0  0.5n 0 0.52n {dv} 1.50n {dv} 1.52n 0  15n 0 15.02n {dv} 16.00n {dv} 16.02n 0  25n 0 25.02n {dv} 26.00n {dv} 26.02n 0
+ 35n 0 35.02n {dv} 36.00n {dv} 36.02n 0  45n 0 45.02n {dv} 46.00n {dv} 46.02n 0  55n 0 55.02n {dv} 56.00n {dv} 56.02n 0)
.else
* the same steps with holds of 5 ns: 0 at 0.5 ns, 15 at 5 ns, 0 at 10, 7 at 15, 8 at 20, 7 at 25
VG3 g3 0 pwl(0 0  3.70n 0 3.72n {dv}  8.70n {dv} 8.72n 0  18.70n 0 18.72n {dv}  23.70n {dv} 23.72n 0)
VG2 g2 0 pwl(0 0  3.80n 0 3.82n {dv}  8.80n {dv} 8.82n 0  13.80n 0 13.82n {dv}  18.80n {dv} 18.82n 0  23.80n 0 23.82n {dv})
VG1 g1 0 pwl(0 0  3.90n 0 3.92n {dv}  8.90n {dv} 8.92n 0  13.90n 0 13.92n {dv}  18.90n {dv} 18.92n 0  23.90n 0 23.92n {dv})
VG0 g0 0 pwl(0 0  4.00n 0 4.02n {dv}  9.00n {dv} 9.02n 0  14.00n 0 14.02n {dv}  19.00n {dv} 19.02n 0  24.00n 0 24.02n {dv})
VLD ld 0 pwl(0 0  0.5n 0 0.52n {dv} 1.50n {dv} 1.52n 0  5n 0 5.02n {dv} 6.00n {dv} 6.02n 0  10n 0 10.02n {dv} 11.00n {dv} 11.02n 0
+ 15n 0 15.02n {dv} 16.00n {dv} 16.02n 0  20n 0 20.02n {dv} 21.00n {dv} 21.02n 0  25n 0 25.02n {dv} 26.00n {dv} 26.02n 0)
.endif

.option method=gear
.option klu
.control
set num_threads=1
save outp outn dvdd
let k = 0
while k < 72
  set tn = "xdut.xctrl.t$&k"
  save $tn
  let k = k + 1
end
if quiet
  tran 10p 30n 0 20p
else
  tran 10p 65n 0 20p
end
linearize
if quiet
  compose ends values 4.9n 9.9n 14.9n 19.9n 24.9n 29.9n
else
  compose ends values 14.9n 24.9n 34.9n 44.9n 54.9n 64.9n
end
let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
if quiet
  * judged steps: 0-15, 15-0, 7-8, 8-7
  compose starts values 5n 10n 20n 25n
  let peak_max = 0
  let j = 0
  while j < 4
    let t0 = starts[j]
    let tend = t0 + 5n
    let hold = (time gt t0) and (time le tend)
    let tail = (time gt tend - 1n) and (time le tend)
    let final = mean(cm*tail)/mean(tail)
    let peak = vecmax(abs(cm - final)*hold)*1e3
    let k = j + 1
    echo "cm_peak_mv_$&k = $&peak"
    if peak > peak_max
      let peak_max = peak
    end
    let j = j + 1
  end
  echo "cm_peak_mv = $&peak_max"
else
  set wr_singlescale
  set wr_vecnames=false
  wrdata step.dat vod cm
end

* steered units at the end of each hold
let dv = v(dvdd)[0]
let j = 0
while j < 6
  let idx = floor(ends[j]/(time[1] - time[0]) + 0.5)
  let units = 0
  let k = 0
  while k < 72
    set tn = "xdut.xctrl.t$&k"
    if v($tn)[idx] > dv/2
      let units = units + 1
    end
    let k = k + 1
  end
  let te = ends[j]
  echo "hold ending $&te s: $&units of 72 steered units"
  let j = j + 1
end
.endc
.end
