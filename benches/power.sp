celsiusflat-vga power bench: supply power at each of the 16 codes, one transient
* The whole VGA at transistor level with no signal; the code counts up, one code per
* slot of ts, and LD loads it 60 ps into the slot, after the G edges. Power = VCC x its
* current + DVDD x its current, averaged over the second half of each slot. The reference
* current's source hangs from VCC, so its 100 uA (0.25 mW) is counted as the VGA's. Prints
* each code's power, and the largest as power_mw.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param ts=2n
VD vd 0 dc 0
VG0 g0 0 pulse(0 {dvdd} {ts} 20p 20p {ts-20p} {2*ts})
VG1 g1 0 pulse(0 {dvdd} {2*ts} 20p 20p {2*ts-20p} {4*ts})
VG2 g2 0 pulse(0 {dvdd} {4*ts} 20p 20p {4*ts-20p} {8*ts})
VG3 g3 0 pulse(0 {dvdd} {8*ts} 20p 20p {8*ts-20p} {16*ts})
VLD ld 0 pulse(0 {dvdd} 60p 20p 20p {ts/2} {ts})
.option method=gear
.control
set num_threads=1
save vcc dvdd vcc#branch vdvdd#branch
tran 20p 32n
let p = -(v(vcc)*i(vcc) + v(dvdd)*i(vdvdd))*1000
let ts = 2n
let pmax = 0
let c = 0
while c < 16
  let ta = (c + 0.5)*ts
  let tb = (c + 1)*ts
  meas tran pc avg p from=$&ta to=$&tb
  echo "code $&c: power $&pc mW"
  if pc > pmax
    let pmax = pc
  end
  let c = c + 1
end
echo "power_mw = $&pmax"
.endc
.end
