celsiusflat-vga vce bench: largest VCE of every npn13G2 with signal, codes 0 and 15
* The whole VGA at transistor level. One transient: code 0, then code 15 from 8 ns. In
* each code's 8 ns: 1 GHz at the level for 400 mVppd differential out at that code's
* typical gain (1 to 4 ns), then the 400 mVppd differential overdrive at the input
* (source open-circuit, 5 to 8 ns), with 100 ps amplitude ramps (design review DR7).
* VCE of each HBT class is taken from its collector and emitter nodes; diode-connected
* devices have VCE = VBE. Prints vce_max_v (all npn13G2), the largest per class, the
* smallest quad VCE (signal and balance pairs) at the 400 mVppd-out level (DR5) and under
* overdrive, the follower tails' VDS range (hv
* NMOS) and the highest VDS of the lv unit switches (IE, IB/2, IX and dump switches).
* The figures are taken in each code's own window (0 to 8 ns, 9 to 16 ns); the code step
* itself (8 to 9 ns, no signal) is a gain-code change, printed apart as vce_code_step_v:
* code changes are judged by the code-step bench of design review DR8 (third issue).
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
* source amplitude (open-circuit, peak): 400 mVppd out at code 0 (0.5 dB) and code 15
* (17.4 dB), then 200 mV peak = 400 mVppd in
BVD vd 0 v = pwl(time, 0,0, 0.9n,0, 1n,190m, 3.9n,190m, 4n,0, 4.9n,0, 5n,200m, 7.9n,200m, 8n,0, 8.9n,0, 9n,28m, 11.9n,28m, 12n,0, 12.9n,0, 13n,200m, 16n,200m) * sin(6.283185307e9*time)
VG0 g0 0 pulse(0 {dvdd} 8n 20p 20p 1 2)
VG1 g1 0 pulse(0 {dvdd} 8n 20p 20p 1 2)
VG2 g2 0 pulse(0 {dvdd} 8n 20p 20p 1 2)
VG3 g3 0 pulse(0 {dvdd} 8n 20p 20p 1 2)
.option method=gear
.control
set num_threads=1
save vcc outp outn xdut.op xdut.on xdut.ie xdut.ix xdut.ibp xdut.ibn xdut.vbb
+ xdut.xcore.dp xdut.xcore.dn xdut.xfol.cf xdut.xctrl.dc xdut.xctrl.dump
+ xdut.xctrl.nfe xdut.xctrl.nfbp xdut.xctrl.nfx xdut.xctrl.nka
tran 10p 16n
let op = v(xdut.op)
let on = v(xdut.on)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let cf = v(xdut.xfol.cf)
* VCE of every npn13G2 class, both devices of a pair in one vector (the larger)
let vq_in = ((dp - v(xdut.ibp)) + (dn - v(xdut.ibn)) + abs((dp - v(xdut.ibp)) - (dn - v(xdut.ibn))))/2
let vq_d = ((v(vcc) - dp) + (v(vcc) - dn) + abs(dp - dn))/2
let vq_s = ((op - v(xdut.ie)) + (on - v(xdut.ie)) + abs(op - on))/2
let vq_b = ((op - v(xdut.ix)) + (on - v(xdut.ix)) + abs(op - on))/2
let vq_k = abs(op - on)
let vq_f = ((cf - v(outp)) + (cf - v(outn)) + abs(v(outp) - v(outn)))/2
let vq_dump = ((v(xdut.xctrl.dc) - v(xdut.xctrl.dump)) + (v(vcc) - v(xdut.xctrl.dc)) + abs((v(xdut.xctrl.dc) - v(xdut.xctrl.dump)) - (v(vcc) - v(xdut.xctrl.dc))))/2
let vq_bb = v(vcc) - v(xdut.vbb)
* the smallest quad VCE (signal and balance pairs), the follower tails and the switches
let qs_lo = ((op - v(xdut.ie)) + (on - v(xdut.ie)) - abs(op - on))/2
let qb_lo = ((op - v(xdut.ix)) + (on - v(xdut.ix)) - abs(op - on))/2
let quad_lo = (qs_lo + qb_lo - abs(qs_lo - qb_lo))/2
let tail_lo = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
let tail_hi = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
* unit switches' VDS, taken on the wired groups' switches (same drains and sources as
* the steered units'): IE, IB/2 (p side; n is its mirror), IX and the dump
let sw_ie = v(xdut.ie) - v(xdut.xctrl.nfe)
let sw_ib = v(xdut.ibp) - v(xdut.xctrl.nfbp)
let sw_ix = v(xdut.ix) - v(xdut.xctrl.nfx)
let sw_du = v(xdut.xctrl.dump) - v(xdut.xctrl.nka)
let sw1 = (sw_ie + sw_ix + abs(sw_ie - sw_ix))/2
let sw2 = (sw_ib + sw_du + abs(sw_ib - sw_du))/2
let sw_hi = (sw1 + sw2 + abs(sw1 - sw2))/2
* largest of each over the two code windows
let names = 0
foreach q vq_in vq_d vq_s vq_b vq_k vq_f vq_dump vq_bb tail_hi sw_hi
  meas tran m0_$q max $q from=0 to=8n
  meas tran m15_$q max $q from=9n to=16n
  meas tran mstep_$q max $q from=8n to=9n
end
foreach q quad_lo tail_lo
  meas tran m0_$q min $q from=0 to=8n
  meas tran m15_$q min $q from=9n to=16n
end
meas tran qsig0 min quad_lo from=1.2n to=3.9n
meas tran qsig15 min quad_lo from=9.2n to=11.9n
meas tran qovd0 min quad_lo from=5.2n to=7.9n
meas tran qovd15 min quad_lo from=13.2n to=16n
let vce_input_pair_v = (m0_vq_in + m15_vq_in + abs(m0_vq_in - m15_vq_in))/2
let vce_diode_pair_v = (m0_vq_d + m15_vq_d + abs(m0_vq_d - m15_vq_d))/2
let vce_signal_pair_v = (m0_vq_s + m15_vq_s + abs(m0_vq_s - m15_vq_s))/2
let vce_balance_pair_v = (m0_vq_b + m15_vq_b + abs(m0_vq_b - m15_vq_b))/2
let vce_clamp_v = (m0_vq_k + m15_vq_k + abs(m0_vq_k - m15_vq_k))/2
let vce_follower_v = (m0_vq_f + m15_vq_f + abs(m0_vq_f - m15_vq_f))/2
let vce_dump_v = (m0_vq_dump + m15_vq_dump + abs(m0_vq_dump - m15_vq_dump))/2
let vce_vbb_diode_v = (m0_vq_bb + m15_vq_bb + abs(m0_vq_bb - m15_vq_bb))/2
let every = vector(8)
let every[0] = vce_input_pair_v
let every[1] = vce_diode_pair_v
let every[2] = vce_signal_pair_v
let every[3] = vce_balance_pair_v
let every[4] = vce_clamp_v
let every[5] = vce_follower_v
let every[6] = vce_dump_v
let every[7] = vce_vbb_diode_v
let vce_max_v = vecmax(every)
let steps = vector(8)
let steps[0] = mstep_vq_in
let steps[1] = mstep_vq_d
let steps[2] = mstep_vq_s
let steps[3] = mstep_vq_b
let steps[4] = mstep_vq_k
let steps[5] = mstep_vq_f
let steps[6] = mstep_vq_dump
let steps[7] = mstep_vq_bb
let vce_code_step_v = vecmax(steps)
let quad_vce_min_v = (qsig0 + qsig15 - abs(qsig0 - qsig15))/2
let quad_vce_min_overdrive_v = (qovd0 + qovd15 - abs(qovd0 - qovd15))/2
let tail_vds_min_v = (m0_tail_lo + m15_tail_lo - abs(m0_tail_lo - m15_tail_lo))/2
let tail_vds_max_v = (m0_tail_hi + m15_tail_hi + abs(m0_tail_hi - m15_tail_hi))/2
let switch_vds_max_v = (m0_sw_hi + m15_sw_hi + abs(m0_sw_hi - m15_sw_hi))/2
foreach f vce_input_pair_v vce_diode_pair_v vce_signal_pair_v vce_balance_pair_v vce_clamp_v vce_follower_v vce_dump_v vce_vbb_diode_v vce_max_v vce_code_step_v quad_vce_min_v quad_vce_min_overdrive_v tail_vds_min_v tail_vds_max_v switch_vds_max_v
  let val = $f
  echo "$f = $&val"
end
.endc
.end
