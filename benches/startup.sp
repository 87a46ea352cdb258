celsiusflat-vga startup bench: the bias and the output common mode from both supplies at zero
* The whole VGA at transistor level with the decoder live (d_cosim, Icarus), code 0. VCC
* and DVDD each ramp from zero in 1 us, 10 us apart: VCC first when vcc_first = 1, DVDD
* first when 0 (benches/startup.sh runs each order in its own ngspice process). Every
* node starts at zero (uic, no operating point, since a failed one silently becomes a
* transient and would hide a latch-off). The reference current comes through a PMOS
* mirror from VCC, so it follows VCC as the chip's reference does. The input common mode
* follows VCC at (vdd - 0.85)/vdd of it.
* Prints the time from VCC at 90 % until VSW, VBN, VBB, VBF and the output common mode lie,
* and stay, within 2 % of their values at the end of the run, the peaks of VBN and of the
* IREF pin, the end values, and the decoder's steered-unit count at the end.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/spice/vga_ctrl.spice
.include $ROOT/spice/celsiusflat_vga.spice
.param vcc_first=1 tstop=25u
.csparam vcc_first={vcc_first}
.csparam tstop={tstop}
.csparam dvdd_level={dvdd}
VCC vcc 0 pulse(0 {vdd} {10u*(1 - vcc_first)} 1u 1u 1 2)
VDVDD dvdd 0 pulse(0 {dvdd} {10u*vcc_first} 1u 1u 1 2)

* reference: 100 uA at typ through a kit PMOS mirror from VCC
XMPR pr pr vcc vcc sg13_hv_pmos w=4u l=1u ng=1 m=4
XRR pr 0 0 rppd w=1u l=47u m=1 b=0 ; sets about 100 uA at typ
XMPO ir pr vcc vcc sg13_hv_pmos w=4u l=1u ng=1 m=4
VIREF ir iref dc 0

* source: common mode from VCC, no signal, 50 ohm legs
ECM cm 0 vcc 0 {(vdd - 0.85)/vdd}
RSP cm inp 50
RSN cm inn 50
VG0 g0 0 dc 0
VG1 g1 0 dc 0
VG2 g2 0 dc 0
VG3 g3 0 dc 0
VLD ld 0 dc 0
XDUT inp inn outp outn g0 g1 g2 g3 ld iref vcc dvdd 0 celsiusflat_vga
CLP outp 0 50f
CLN outn 0 50f
.option method=gear
.control
set num_threads=1
save vcc dvdd iref outp outn xdut.vsw xdut.vbn xdut.vbb xdut.vbf viref#branch
+ xdut.xctrl.t0 xdut.xctrl.t1 xdut.xctrl.t2 xdut.xctrl.t3 xdut.xctrl.t4 xdut.xctrl.t5
+ xdut.xctrl.t6 xdut.xctrl.t7 xdut.xctrl.t8 xdut.xctrl.t9 xdut.xctrl.t10 xdut.xctrl.t11
+ xdut.xctrl.t12 xdut.xctrl.t13 xdut.xctrl.t14 xdut.xctrl.t15 xdut.xctrl.t16 xdut.xctrl.t17
+ xdut.xctrl.t18 xdut.xctrl.t19 xdut.xctrl.t20 xdut.xctrl.t21 xdut.xctrl.t22 xdut.xctrl.t23
+ xdut.xctrl.t24 xdut.xctrl.t25 xdut.xctrl.t26 xdut.xctrl.t27 xdut.xctrl.t28 xdut.xctrl.t29
+ xdut.xctrl.t30 xdut.xctrl.t31 xdut.xctrl.t32 xdut.xctrl.t33 xdut.xctrl.t34 xdut.xctrl.t35
+ xdut.xctrl.t36 xdut.xctrl.t37 xdut.xctrl.t38 xdut.xctrl.t39 xdut.xctrl.t40 xdut.xctrl.t41
+ xdut.xctrl.t42 xdut.xctrl.t43 xdut.xctrl.t44 xdut.xctrl.t45 xdut.xctrl.t46 xdut.xctrl.t47
+ xdut.xctrl.t48 xdut.xctrl.t49 xdut.xctrl.t50 xdut.xctrl.t51 xdut.xctrl.t52 xdut.xctrl.t53
+ xdut.xctrl.t54 xdut.xctrl.t55 xdut.xctrl.t56 xdut.xctrl.t57 xdut.xctrl.t58 xdut.xctrl.t59
+ xdut.xctrl.t60 xdut.xctrl.t61 xdut.xctrl.t62 xdut.xctrl.t63 xdut.xctrl.t64 xdut.xctrl.t65
+ xdut.xctrl.t66 xdut.xctrl.t67 xdut.xctrl.t68 xdut.xctrl.t69 xdut.xctrl.t70 xdut.xctrl.t71
tran 20n $&tstop 0 20n uic
rusage time

let last = length(time) - 1
let v90 = 0.9*v(vcc)[last]
meas tran t90 when v(vcc)=$&v90 rise=1
let wave_vsw = v(xdut.vsw)
let wave_vbn = v(xdut.vbn)
let wave_vbb = v(xdut.vbb)
let wave_vbf = v(xdut.vbf)
let wave_vocm = (v(outp) + v(outn))/2
let settle = 0
foreach name vsw vbn vbb vbf vocm
  let wave = wave_$name
  let final = wave[last]
  let outside = abs(wave - final) - 0.02*abs(final)
  meas tran tlast when outside=0 cross=last
  let tsettle = tlast - t90
  if tsettle > settle
    let settle = tsettle
  end
  echo "end: $name $&final V, within 2 % from $&tlast s"
  unlet tlast
end
meas tran vbn_peak max v(xdut.vbn)
meas tran iref_peak max v(iref)
let iref_end = i(viref)[last]
let units = 0
let i = 0
while i < 72
  set node = "xdut.xctrl.t$&i"
  if v($node)[last] > 0.5*dvdd_level
    let units = units + 1
  end
  let i = i + 1
end
let settle_us = settle*1e6
echo "decoder (Icarus): $&units of 72 steered units on IE at the end"
echo "reference current at the end: $&iref_end A"
echo "settle_us = $&settle_us"
echo "vbn_peak_v = $&vbn_peak"
echo "iref_peak_v = $&iref_peak"
.endc
.end
