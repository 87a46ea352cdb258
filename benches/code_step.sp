celsiusflat-vga code-step bench: gain settling and output common mode on code changes
* The whole VGA at transistor level with the decoder live in Icarus (d_cosim), loading
* each code on LD. G's bits arrive over 300 ps (bit 3 first), the last 1 ns before LD
* rises, as the logic's pin timing asks. Code 0 is loaded at 0.5 ns and settles; then
* 0 to 15 at 20 ns, 15 to 0 at 32 ns, 7 at 44 ns (not judged), 7 to 8 at 56 ns and 8 to 7
* at 68 ns, to 80 ns. A 1 GHz sine from the 50 ohm source is set for 400 mVppd out at
* the higher code of each pair: drive_15 until 44 ns, drive_8 after (benches/code_step.sh
* finds both with the decoder's outputs fixed). Writes step.dat (time, differential
* output, common mode) for meas/code_step.tcl, and each hold's steered-unit count.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param drive_8=20m drive_15=10m
VAMP amp 0 pwl(0 {drive_15} 44n {drive_15} 45n {drive_8})
BVD vd 0 v = v(amp)*sin(2*pi*1e9*time)

* code and load strobe
.param dv={dvdd}
VG3 g3 0 pwl(0 0  18.70n 0 18.72n {dv}  30.70n {dv} 30.72n 0  54.70n 0 54.72n {dv}  66.70n {dv} 66.72n 0)
VG2 g2 0 pwl(0 0  18.80n 0 18.82n {dv}  30.80n {dv} 30.82n 0  42.80n 0 42.82n {dv}  54.80n {dv} 54.82n 0  66.80n 0 66.82n {dv})
VG1 g1 0 pwl(0 0  18.90n 0 18.92n {dv}  30.90n {dv} 30.92n 0  42.90n 0 42.92n {dv}  54.90n {dv} 54.92n 0  66.90n 0 66.92n {dv})
VG0 g0 0 pwl(0 0  19.00n 0 19.02n {dv}  31.00n {dv} 31.02n 0  43.00n 0 43.02n {dv}  55.00n {dv} 55.02n 0  67.00n 0 67.02n {dv})
VLD ld 0 pwl(0 0  0.5n 0 0.52n {dv} 1.50n {dv} 1.52n 0  20n 0 20.02n {dv} 21.00n {dv} 21.02n 0  32n 0 32.02n {dv} 33.00n {dv} 33.02n 0
+ 44n 0 44.02n {dv} 45.00n {dv} 45.02n 0  56n 0 56.02n {dv} 57.00n {dv} 57.02n 0  68n 0 68.02n {dv} 69.00n {dv} 69.02n 0)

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
tran 10p 80n 0 20p
linearize
let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames=false
wrdata step.dat vod cm

* steered units at the end of each hold
let dv = v(dvdd)[0]
compose ends values 19.9n 31.9n 43.9n 55.9n 67.9n 79.9n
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
