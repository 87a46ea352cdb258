celsiusflat-vga model load strobe: codes taken on LD, G moving between the loads
* The model starts at code 0, its operating point with LD low and G at 5, then loads 0 to
* 15, 15 to 0, 0 to 7, 7 to 8, 8 to 7, 7 to 3, 3 to 12, 12 to 1, 1 to 14, 14 to 9 and 9 to
* 6 on LD at 5 ns and every 5 ns after, each strobe 1 ns long. G's bits arrive over 300 ps
* (bit 3 first), the last 1 ns before LD rises, as in the code-step bench; G then moves to
* the code's complement 0.5 ns into the strobe and to a third code 2.2 ns after LD rises,
* while LD is low. The gain is the output's level over a 10 mV DC input. A second copy of
* the model with LD held high gives each code's static gain on the same input. Writes
* model_ld_static.dat (code, gain in dB) and model_ld.dat (each hold: code, largest gain
* change from 1.5 ns after LD until the next LD, gain at the hold's end in dB) for
* meas/model_ld.tcl.
.include $ROOT/benches/model_fixture.spice
VD vd 0 dc 10m
.param dv={dvdd}

* code and load strobe
VG3 g3 0 pwl(0 0  2.2n 0 2.22n {dv}  5.5n {dv} 5.52n 0  10.5n 0 10.52n {dv}
+ 12.2n {dv} 12.22n 0  15.5n 0 15.52n {dv}  20.5n {dv} 20.52n 0  22.2n 0 22.22n {dv}
+ 23.7n {dv} 23.72n 0  25.5n 0 25.52n {dv}  28.7n {dv} 28.72n 0  30.5n 0 30.52n {dv}
+ 35.5n {dv} 35.52n 0  40.5n 0 40.52n {dv}  42.2n {dv} 42.22n 0  43.7n 0 43.72n {dv}
+ 45.5n {dv} 45.52n 0  48.7n 0 48.72n {dv}  50.5n {dv} 50.52n 0  52.2n 0 52.22n {dv}
+ 53.7n {dv} 53.72n 0  55.5n 0 55.52n {dv})
VG2 g2 0 pwl(0 {dv}  2.3n {dv} 2.32n 0  3.8n 0 3.82n {dv}  5.6n {dv} 5.62n 0
+ 7.3n 0 7.32n {dv}  8.8n {dv} 8.82n 0  10.6n 0 10.62n {dv}  15.6n {dv} 15.62n 0
+ 17.3n 0 17.32n {dv}  18.8n {dv} 18.82n 0  20.6n 0 20.62n {dv}  25.6n {dv} 25.62n 0
+ 27.3n 0 27.32n {dv}  28.8n {dv} 28.82n 0  30.6n 0 30.62n {dv}  32.3n {dv} 32.32n 0
+ 33.8n 0 33.82n {dv}  35.6n {dv} 35.62n 0  40.6n 0 40.62n {dv}  45.6n {dv} 45.62n 0
+ 50.6n 0 50.62n {dv}  55.6n {dv} 55.62n 0)
VG1 g1 0 pwl(0 0  2.4n 0 2.42n {dv}  5.7n {dv} 5.72n 0  10.7n 0 10.72n {dv}
+ 12.4n {dv} 12.42n 0  13.9n 0 13.92n {dv}  15.7n {dv} 15.72n 0  20.7n 0 20.72n {dv}
+ 22.4n {dv} 22.42n 0  23.9n 0 23.92n {dv}  25.7n {dv} 25.72n 0  28.9n 0 28.92n {dv}
+ 30.7n {dv} 30.72n 0  35.7n 0 35.72n {dv}  37.4n {dv} 37.42n 0  40.7n 0 40.72n {dv}
+ 45.7n {dv} 45.72n 0  47.4n 0 47.42n {dv}  48.9n {dv} 48.92n 0  50.7n 0 50.72n {dv}
+ 55.7n {dv} 55.72n 0  57.4n 0 57.42n {dv})
VG0 g0 0 pwl(0 {dv}  2.5n {dv} 2.52n 0  4n 0 4.02n {dv}  5.8n {dv} 5.82n 0
+ 10.8n 0 10.82n {dv}  15.8n {dv} 15.82n 0  20.8n 0 20.82n {dv}  25.8n {dv} 25.82n 0
+ 29n 0 29.02n {dv}  30.8n {dv} 30.82n 0  35.8n 0 35.82n {dv}  40.8n {dv} 40.82n 0
+ 45.8n 0 45.82n {dv}  50.8n {dv} 50.82n 0  55.8n 0 55.82n {dv})
VLD ld 0 pwl(0 0  5n 0 5.02n {dv} 6n {dv} 6.02n 0  10n 0 10.02n {dv} 11n {dv} 11.02n 0
+ 15n 0 15.02n {dv} 16n {dv} 16.02n 0  20n 0 20.02n {dv} 21n {dv} 21.02n 0
+ 25n 0 25.02n {dv} 26n {dv} 26.02n 0  30n 0 30.02n {dv} 31n {dv} 31.02n 0
+ 35n 0 35.02n {dv} 36n {dv} 36.02n 0  40n 0 40.02n {dv} 41n {dv} 41.02n 0
+ 45n 0 45.02n {dv} 46n {dv} 46.02n 0  50n 0 50.02n {dv} 51n {dv} 51.02n 0
+ 55n 0 55.02n {dv} 56n {dv} 56.02n 0)

* static copy
IREFS vcc irefs 100u
RSPS sp inps 50 noisy=0
RSNS sn inns 50 noisy=0
VLDS lds 0 dc {dvdd}
VGS0 gs0 0 dc 0
VGS1 gs1 0 dc 0
VGS2 gs2 0 dc 0
VGS3 gs3 0 dc 0
NSTATIC inps inns outps outns gs0 gs1 gs2 gs3 lds irefs vcc dvdd 0 vga_model
CLPS outps 0 50f
CLNS outns 0 50f

* the levels are read to a part in 1e6, well below the 0.01 dB being judged
.option reltol=1e-6 vntol=1e-12 abstol=1e-15
.csparam high={dvdd}
.control
pre_osdi $ROOT/build/model/celsiusflat_vga.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames=false
let c = 0
let j = 0

* static gain at every code
setplot new
set table = $curplot
let code = vector(16)
let gain = vector(16)
while c < 16
  let b = 0
  while b < 4
    let level = (floor(c/2^b) - 2*floor(c/2^(b + 1)))*high
    alter vgs$&b dc = $&level
    let b = b + 1
  end
  op
  let g = db((v(outps) - v(outns))/0.01)
  set point = $curplot
  setplot $table
  let code[c] = c
  let gain[c] = {$point}.g
  let c = c + 1
end
wrdata model_ld_static.dat gain

* the loads
save outp outn
tran 5p 60n 0 20p
linearize
set waves = $curplot
let vod = v(outp) - v(outn)
let step = time[1] - time[0]
setplot new
compose code values 0 15 0 7 8 7 3 12 1 14 9 6
let change = vector(12)
let gain = vector(12)
while j < 12
  let first = floor((5*j + 1.5)*1e-9/{$waves}.step + 0.5)
  if j = 0
    let first = 0
  end
  let last = floor((5*j + 5)*1e-9/{$waves}.step + 0.5) - 1
  let reading = floor((5*j + 4.95)*1e-9/{$waves}.step + 0.5)
  let window = {$waves}.vod[first,last]
  let change[j] = vecmax(abs(db(window/window[0])))
  let gain[j] = db({$waves}.vod[reading]/0.01)
  let j = j + 1
end
wrdata model_ld.dat change gain
.endc
.end
