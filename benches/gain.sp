celsiusflat-vga gain bench: gain of all 16 codes, one transient
* The whole VGA at transistor level: 50 ohm per source leg, 50 fF per output leg, input
* common mode VCC - 0.85 V + vcm_off (benches/fixture.spice). The code counts up, one code per slot of ts; in
* each slot the differential input is +dlt, then -dlt, and the gain is the change of the
* differential output over the change of the source's open-circuit voltage, sampled at
* the end of each half slot (the VGA is DC-coupled and flat to well above 100 MHz).
* Writes gain.dat (code, gain in dB); meas/steps.tcl, the bench's post, prints
* gain_max_db, gain_min_db, step_max_db and step_min_db from it.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param ts=2n dlt=10m
VD vd 0 pulse({dlt} {-dlt} {ts/2} 20p 20p {ts/2-20p} {ts})
VG0 g0 0 pulse(0 {dvdd} {ts} 20p 20p {ts-20p} {2*ts})
VG1 g1 0 pulse(0 {dvdd} {2*ts} 20p 20p {2*ts-20p} {4*ts})
VG2 g2 0 pulse(0 {dvdd} {4*ts} 20p 20p {4*ts-20p} {8*ts})
VG3 g3 0 pulse(0 {dvdd} {8*ts} 20p 20p {8*ts-20p} {16*ts})
.option method=gear
.control
set num_threads=1
save outp outn
tran 20p 32n
let vod = v(outp) - v(outn)
let ts = 2n
let dlt = 10m
let gains = vector(16)
let codes = vector(16)
let c = 0
while c < 16
  let ta = (c + 0.5)*ts - 20p
  let tb = (c + 1)*ts - 20p
  meas tran vhi find vod at=$&ta
  meas tran vlo find vod at=$&tb
  let gains[c] = db((vhi - vlo)/(2*dlt))
  let gnow = gains[c]
  echo "code $&c: gain $&gnow dB"
  let c = c + 1
end
set wr_singlescale
set wr_vecnames=false
setscale codes
wrdata gain.dat gains
.endc
.end
