celsiusflat-vga gain from one transient: all 16 codes with the decoder live, slot ts
* The reference for the gain bench's small-signal method (design notes, "Gain bench at the
* operating point"): the code counts up, one code per slot of ts, loaded by LD 60 ps into
* the slot; in each slot the differential input is +dlt, then -dlt, and the gain is the
* change of the differential output over the change of the source's open-circuit voltage,
* sampled at the end of each half slot. Writes gain.dat (code, gain in dB) for meas/steps.tcl.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param ts=20n dlt=10m
.csparam ts={ts}
.csparam dlt={dlt}
VD vd 0 pulse({dlt} {-dlt} {ts/2} 20p 20p {ts/2-20p} {ts})
VG0 g0 0 pulse(0 {dvdd} {ts} 20p 20p {ts-20p} {2*ts})
VG1 g1 0 pulse(0 {dvdd} {2*ts} 20p 20p {2*ts-20p} {4*ts})
VG2 g2 0 pulse(0 {dvdd} {4*ts} 20p 20p {4*ts-20p} {8*ts})
VG3 g3 0 pulse(0 {dvdd} {8*ts} 20p 20p {8*ts-20p} {16*ts})
VLD ld 0 pulse(0 {dvdd} 60p 20p 20p {ts/2} {ts})
.option method=gear
.control
set num_threads=1
save outp outn
let tstop = 16*ts
tran 100p $&tstop
let vod = v(outp) - v(outn)
let gains = vector(16)
let codes = vector(16)
let c = 0
while c < 16
  let ta = (c + 0.5)*ts - 20p
  let tb = (c + 1)*ts - 20p
  meas tran vhi find vod at=$&ta
  meas tran vlo find vod at=$&tb
  let codes[c] = c
  let gains[c] = db((vhi - vlo)/(2*dlt))
  let gnow = gains[c]
  echo "code $&c: gain $&gnow dB"
  unlet vhi
  unlet vlo
  let c = c + 1
end
set wr_singlescale
set wr_vecnames=false
setscale codes
wrdata gain.dat gains
.endc
.end
