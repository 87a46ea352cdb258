celsiusflat-vga startup bench: the bias, the output common mode and the code register from both supplies at zero
* The whole VGA at transistor level with the decoder live (d_cosim, Icarus). VCC and DVDD
* each ramp from zero, 10 us apart: VCC first when vcc_first = 1, DVDD first when 0; DVDD
* takes dvdd_ramp, VCC 1 us (benches/startup.sh runs each case in its own ngspice process).
* Every node starts at zero (uic, no operating point, since a failed one silently becomes a
* transient and would hide a latch-off). G0..G3 and LD float, held only by the pull-downs,
* and the register starts unknown: the co-simulation holds it at X until DVDD passes the
* flops' working level (its outputs at 0 V until then), and only vga_por's reset gives it
* code 0. The reference current
* comes through a PMOS mirror from VCC, so it follows VCC as the chip's reference does.
* The input common mode follows VCC at (vdd - 0.85)/vdd of it.
* Prints two settling times, each to within 2 % of the value at the end of the run (lying
* there and staying): VSW, VBN, VBB and VBF from VCC at 90 % (settle_bias_us), and all
* five with the output common mode from the later supply at 90 % (settle_all_us), and the
* later of the two (settle_us). With VCC first it prints the output common mode's largest
* excursion from its end value once DVDD has passed 10 % (cm_kick_mv), the kick of code
* 0's units landing when the register powers up. Also the peaks of VBN and of the
* IREF pin, the end values, the steered-unit count at the end (main units whose switch to
* IE is on), the DVDD level at the reset's release, and the largest VCE of any npn13G2 over
* the run.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/spice/vga_ctrl.spice
.include $ROOT/spice/celsiusflat_vga.spice
.param vcc_first=1 dvdd_ramp=1u tstop=25u tmax=20n
.csparam vcc_first={vcc_first}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam dvdd_level={dvdd}
VCC vcc 0 pulse(0 {vdd} {10u*(1 - vcc_first)} 1u 1u 1 2)
VDVDD dvdd 0 pulse(0 {dvdd} {10u*vcc_first} {dvdd_ramp} 1u 1 2)

* reference: 100 uA at typ through a kit PMOS mirror from VCC
XMPR pr pr vcc vcc sg13_hv_pmos w=4u l=1u ng=1 m=4
XRR pr 0 0 rppd w=1u l=47u m=1 b=0 ; sets about 100 uA at typ
XMPO ir pr vcc vcc sg13_hv_pmos w=4u l=1u ng=1 m=4
VIREF ir iref dc 0

* source: common mode from VCC, no signal, 50 ohm legs
ECM cm 0 vcc 0 {(vdd - 0.85)/vdd}
RSP cm inp 50
RSN cm inn 50
* g0..g3 and ld: no source
XDUT inp inn outp outn g0 g1 g2 g3 ld iref vcc dvdd 0 celsiusflat_vga
CLP outp 0 50f
CLN outn 0 50f
* reltol at half ngspice's default: with the start-up sink on IE, the VCC-first run at
* fast_cold stopped on a time step too small at 0.655 us (the follower QF2) at 1e-3 and at
* 1e-3 with KLU, and ran through at 5e-4
.option method=gear reltol=5e-4
.control
set num_threads=1
save vcc dvdd iref outp outn xdut.vsw xdut.vbn xdut.vbb xdut.vbf viref#branch
+ g0 g1 g2 g3 ld xdut.por_n
+ xdut.op xdut.on xdut.ie xdut.ix xdut.ibp xdut.ibn xdut.xcore.dp xdut.xcore.dn
+ xdut.xfol.cf xdut.xctrl.dc xdut.xctrl.dump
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
+ xdut.xctrl.xm0.ga xdut.xctrl.xm1.ga xdut.xctrl.xm2.ga xdut.xctrl.xm3.ga xdut.xctrl.xm4.ga
+ xdut.xctrl.xm5.ga xdut.xctrl.xm6.ga xdut.xctrl.xm7.ga xdut.xctrl.xm8.ga xdut.xctrl.xm9.ga
+ xdut.xctrl.xm10.ga xdut.xctrl.xm11.ga xdut.xctrl.xm12.ga xdut.xctrl.xm13.ga xdut.xctrl.xm14.ga
+ xdut.xctrl.xm15.ga xdut.xctrl.xm16.ga xdut.xctrl.xm17.ga xdut.xctrl.xm18.ga xdut.xctrl.xm19.ga
+ xdut.xctrl.xm20.ga xdut.xctrl.xm21.ga xdut.xctrl.xm22.ga xdut.xctrl.xm23.ga xdut.xctrl.xm24.ga
+ xdut.xctrl.xm25.ga xdut.xctrl.xm26.ga xdut.xctrl.xm27.ga xdut.xctrl.xm28.ga xdut.xctrl.xm29.ga
+ xdut.xctrl.xm30.ga xdut.xctrl.xm31.ga xdut.xctrl.xm32.ga xdut.xctrl.xm33.ga xdut.xctrl.xm34.ga
+ xdut.xctrl.xm35.ga xdut.xctrl.xm36.ga xdut.xctrl.xm37.ga xdut.xctrl.xm38.ga xdut.xctrl.xm39.ga
+ xdut.xctrl.xm40.ga xdut.xctrl.xm41.ga xdut.xctrl.xm42.ga xdut.xctrl.xm43.ga xdut.xctrl.xm44.ga
+ xdut.xctrl.xm45.ga xdut.xctrl.xm46.ga xdut.xctrl.xm47.ga xdut.xctrl.xm48.ga xdut.xctrl.xm49.ga
+ xdut.xctrl.xm50.ga xdut.xctrl.xm51.ga xdut.xctrl.xm52.ga xdut.xctrl.xm53.ga xdut.xctrl.xm54.ga
+ xdut.xctrl.xm55.ga xdut.xctrl.xm56.ga xdut.xctrl.xm57.ga xdut.xctrl.xm58.ga xdut.xctrl.xm59.ga
+ xdut.xctrl.xm60.ga xdut.xctrl.xm61.ga xdut.xctrl.xm62.ga xdut.xctrl.xm63.ga xdut.xctrl.xm64.ga
+ xdut.xctrl.xm65.ga xdut.xctrl.xm66.ga xdut.xctrl.xm67.ga xdut.xctrl.xm68.ga xdut.xctrl.xm69.ga
+ xdut.xctrl.xm70.ga xdut.xctrl.xm71.ga
tran 20n $&tstop 0 $&tmax uic
rusage time

let last = length(time) - 1
let v90 = 0.9*v(vcc)[last]
let d90 = 0.9*v(dvdd)[last]
let d10 = 0.1*v(dvdd)[last]
meas tran t90 when v(vcc)=$&v90 rise=1
meas tran t90d when v(dvdd)=$&d90 rise=1
meas tran t10d when v(dvdd)=$&d10 rise=1
let tlater = t90
if t90d > t90
  let tlater = t90d
end
let wave_vsw = v(xdut.vsw)
let wave_vbn = v(xdut.vbn)
let wave_vbb = v(xdut.vbb)
let wave_vbf = v(xdut.vbf)
let wave_vocm = (v(outp) + v(outn))/2

* settling: the bias nodes from VCC at 90 %, all five from the later supply at 90 %
let settle_bias = 0
let settle_all = 0
foreach name vsw vbn vbb vbf vocm
  let wave = wave_$name
  let final = wave[last]
  let outside = abs(wave - final) - 0.02*abs(final)
  meas tran tlast when outside=0 cross=last
  let from_later = tlast - tlater
  if from_later > settle_all
    let settle_all = from_later
  end
  echo "end: $name $&final V, within 2 % from $&tlast s"
  unlet tlast
end
foreach name vsw vbn vbb vbf
  let wave = wave_$name
  let final = wave[last]
  let outside = abs(wave - final) - 0.02*abs(final)
  meas tran tlast when outside=0 cross=last
  if tlast - t90 > settle_bias
    let settle_bias = tlast - t90
  end
  unlet tlast
end
let settle = settle_bias
if settle_all > settle
  let settle = settle_all
end

* output common mode's kick once DVDD rises, VCC already up: code 0 landing
let final = wave_vocm[last]
let kick = vecmax(abs(wave_vocm - final)*(time gt t10d))
meas tran vbn_peak max v(xdut.vbn)
meas tran iref_peak max v(iref)
let iref_end = i(viref)[last]

* steered units: main units whose switch to IE is on at the end
let units = 0
let clean = 0
let i = 0
while i < 72
  set k = "$&i"
  set node = "xdut.xctrl.xm{$k}.ga"
  if v($node)[last] > 0.5*v(xdut.vsw)[last]
    let units = units + 1
  end
  set node = "xdut.xctrl.t$&i"
  let level = v($node)[last]
  if level > 0.9*dvdd_level
    let clean = clean + 1
  end
  if level < 0.1*dvdd_level
    let clean = clean + 1
  end
  let i = i + 1
end

* reset release: the lowest DVDD at which por_n is above half of dvdd; no measure, so that
* a reset that never releases, or never holds, still gives the count
let high = v(xdut.por_n) gt 0.5*dvdd_level
let por_release_v = vecmin(v(dvdd) + 10*(1 - high))
let floating_max = 0
foreach pin g0 g1 g2 g3 ld
  let peak = vecmax(v($pin))
  if peak > floating_max
    let floating_max = peak
  end
end

* VCE of every npn13G2 class over the run, as the vce bench takes it: both devices of a pair
* in one vector, (a + b + |a - b|)/2 the larger
let op = v(xdut.op)
let on = v(xdut.on)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let cf = v(xdut.xfol.cf)
let vq_in = ((dp - v(xdut.ibp)) + (dn - v(xdut.ibn)) + abs((dp - v(xdut.ibp)) - (dn - v(xdut.ibn))))/2
let vq_d = ((v(vcc) - dp) + (v(vcc) - dn) + abs(dp - dn))/2
let vq_s = ((op - v(xdut.ie)) + (on - v(xdut.ie)) + abs(op - on))/2
let vq_b = ((op - v(xdut.ix)) + (on - v(xdut.ix)) + abs(op - on))/2
let vq_k = abs(op - on)
let vq_c = ((v(vcc) - op) + (v(vcc) - on) + abs(op - on))/2
let vq_f = ((cf - v(outp)) + (cf - v(outn)) + abs(v(outp) - v(outn)))/2
let vq_dump = ((v(xdut.xctrl.dc) - v(xdut.xctrl.dump)) + (v(vcc) - v(xdut.xctrl.dc)) + abs((v(xdut.xctrl.dc) - v(xdut.xctrl.dump)) - (v(vcc) - v(xdut.xctrl.dc))))/2
let vq_bb = v(vcc) - v(xdut.vbb)
let vce_max = 0
foreach class vq_in vq_d vq_s vq_b vq_k vq_c vq_f vq_dump vq_bb
  let peak = vecmax($class)
  echo "vce peak: $class $&peak V"
  if peak > vce_max
    let vce_max = peak
  end
end

let settle_us = settle*1e6
let settle_bias_us = settle_bias*1e6
let settle_all_us = settle_all*1e6
let cm_kick_mv = kick*1e3
echo "decoder (Icarus): $&units of 72 steered units on IE at the end, $&clean of 72 outputs at a logic level"
if por_release_v < 5
  echo "reset released at DVDD = $&por_release_v V; G and LD peaked at $&floating_max V"
else
  echo "reset never released; G and LD peaked at $&floating_max V"
end
echo "reference current at the end: $&iref_end A"
echo "settle_us = $&settle_us"
echo "settle_bias_us = $&settle_bias_us"
echo "settle_all_us = $&settle_all_us"
if vcc_first
  echo "cm_kick_mv = $&cm_kick_mv"
end
echo "vbn_peak_v = $&vbn_peak"
echo "iref_peak_v = $&iref_peak"
echo "units = $&units"
echo "vce_max_v = $&vce_max"
.endc
.end
