celsiusflat-vga vce bench: VCE of every npn13G2 at 400 mVppd out and under 400 mVppd-in overdrive, one gain code
* Run by benches/vce.sh, one ngspice process per code: the script puts the code's pins, LD
* and the decoder's outputs, fixed at that code, in place of the decoder's include, so the
* deck can hold four transients. A 1 GHz sine from the 50 ohm source:
*   1. level a at 5 mV peak open-circuit (0 to 3 ns) gives the gain at this corner, and a
*      second short run at the level found corrects it for compression;
*   2. a reference run at the level for 400 mVppd out, 1 to 11 ns;
*   3. the same with the 400 mVppd-in overdrive burst (200 mV peak, 5 to 8 ns, 100 ps
*      amplitude ramps) in place of the signal; after it the signal returns (design review
*      DR7, DR9).
* The VCE of each HBT class is taken from its collector and emitter nodes; a diode-connected
* device has VCE = VBE.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
* drive: level a through the signal's envelope w, level b through the burst's envelope e
VA a 0 dc 5m
VB b 0 dc 5m
VW w 0 pwl(0 0 0.9n 0 1n 1 4.9n 1 5n 0 7.9n 0 8n 1)
VE e 0 pwl(0 0 4.9n 0 5n 1 7.9n 1 8n 0)
BVD vd 0 v = (v(a)*v(w) + v(b)*v(e)) * sin(6.283185307e9*time)
.option method=gear
* KLU, whose fill-reducing order does not hang on pivot values: with Sparse 1.3 one
* slow_hot transient of a faulty circuit spent 397 of its 461 s factoring, with the same
* time points and iterations that took 34 s on the good circuit (design notes, "Matrix
* fill-in of the transients")
.option klu
.control
set num_threads=1
save vcc outp outn xdut.op xdut.on xdut.ie xdut.ix xdut.ibp xdut.ibn xdut.vbb
+ xdut.xcore.dp xdut.xcore.dn xdut.xfol.cf xdut.xctrl.dc xdut.xctrl.dump
+ xdut.xctrl.nfe xdut.xctrl.nfbp xdut.xctrl.nfx xdut.xctrl.nka

* gain at this corner from a small level, then once more at the level found, since the
* gain compresses by about 1 % at 400 mVppd out
tran 10p 3n
let vod = v(outp) - v(outn)
meas tran small_hi max vod from=2n to=3n
meas tran small_lo min vod from=2n to=3n
let a400 = 5m * 0.4 / (small_hi - small_lo)
set first = "$&a400"
alter va dc = $&a400
tran 10p 3n
let vod = v(outp) - v(outn)
meas tran check_hi max vod from=2n to=3n
meas tran check_lo min vod from=2n to=3n
let a400 = $first * 0.4 / (check_hi - check_lo)
echo "source level for 400 mVppd out: $&a400 V peak"

* reference: the signal alone
alter va dc = $&a400
alter vb dc = $&a400
tran 10p 11n
let vod = v(outp) - v(outn)
meas tran ref_hi max vod from=2n to=4n
meas tran ref_lo min vod from=2n to=4n
let vout_mvppd = 1000 * (ref_hi - ref_lo)
set vout = "$&vout_mvppd"
linearize vod
set refplot = $curplot

* the signal with the overdrive burst
alter vb dc = 0.2
tran 10p 11n
let op = v(xdut.op)
let on = v(xdut.on)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let cf = v(xdut.xfol.cf)
let vod = v(outp) - v(outn)

* VCE of every npn13G2 class, both devices of a pair in one vector (the larger)
let vq_in = ((dp - v(xdut.ibp)) + (dn - v(xdut.ibn)) + abs((dp - v(xdut.ibp)) - (dn - v(xdut.ibn))))/2
let vq_d = ((v(vcc) - dp) + (v(vcc) - dn) + abs(dp - dn))/2
let vq_s = ((op - v(xdut.ie)) + (on - v(xdut.ie)) + abs(op - on))/2
let vq_b = ((op - v(xdut.ix)) + (on - v(xdut.ix)) + abs(op - on))/2
let vq_k = abs(op - on)
let vq_c = ((v(vcc) - op) + (v(vcc) - on) + abs(op - on))/2
let vq_f = ((cf - v(outp)) + (cf - v(outn)) + abs(v(outp) - v(outn)))/2
let vq_dump = ((v(xdut.xctrl.dc) - v(xdut.xctrl.dump)) + (v(vcc) - v(xdut.xctrl.dc)) + abs((v(xdut.xctrl.dc) - v(xdut.xctrl.dump)) - (v(vcc) - v(xdut.xctrl.dc))))/2
let vq_bb = v(vcc) - v(xdut.vbb)

* the smallest VCE of the quad and of the followers, the follower tails, the switches
let qs_lo = ((op - v(xdut.ie)) + (on - v(xdut.ie)) - abs(op - on))/2
let qb_lo = ((op - v(xdut.ix)) + (on - v(xdut.ix)) - abs(op - on))/2
let quad_lo = (qs_lo + qb_lo - abs(qs_lo - qb_lo))/2
let fol_lo = ((cf - v(outp)) + (cf - v(outn)) - abs(v(outp) - v(outn)))/2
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

* figures over the whole run; the quad at 400 mVppd out before the burst, under
* overdrive from the burst on
meas tran vce_input_pair_v max vq_in
meas tran vce_diode_pair_v max vq_d
meas tran vce_signal_pair_v max vq_s
meas tran vce_balance_pair_v max vq_b
meas tran vce_clamp_v max vq_k
meas tran vce_catch_clamp_v max vq_c
meas tran vce_follower_v max vq_f
meas tran vce_dump_v max vq_dump
meas tran vce_vbb_diode_v max vq_bb
meas tran quad_vce_min_v min quad_lo from=1.2n to=4.9n
meas tran quad_vce_min_overdrive_v min quad_lo from=4.9n to=11n
meas tran follower_vce_min_v min fol_lo
meas tran tail_vds_min_v min tail_lo
meas tran tail_vds_max_v max tail_hi
meas tran switch_vds_max_v max sw_hi
let every = vector(9)
let every[0] = vce_input_pair_v
let every[1] = vce_diode_pair_v
let every[2] = vce_signal_pair_v
let every[3] = vce_balance_pair_v
let every[4] = vce_clamp_v
let every[5] = vce_catch_clamp_v
let every[6] = vce_follower_v
let every[7] = vce_dump_v
let every[8] = vce_vbb_diode_v
let vce_max_v = vecmax(every)

foreach f vce_input_pair_v vce_diode_pair_v vce_signal_pair_v vce_balance_pair_v vce_clamp_v vce_catch_clamp_v vce_follower_v vce_dump_v vce_vbb_diode_v vce_max_v quad_vce_min_v quad_vce_min_overdrive_v follower_vce_min_v tail_vds_min_v tail_vds_max_v switch_vds_max_v
  let val = $f
  echo "$f = $&val"
end

* level reached, and recovery: from the burst's end (8 ns) until the output stays within
* 10 % of the reference's peak of the reference run's waveform
echo "vout_mvppd = $vout"
linearize vod
let err = abs(vod - {$refplot}.vod)
let band = 0.1 * $vout / 2000
let late = (time gt 8n) * (err gt band)
let last = vecmax(late * time)
let recovery_ns = 1e9 * (last - 8n + abs(last - 8n)) / 2
let err_end_mv = 1000 * err[length(err) - 1]
echo "recovery_ns = $&recovery_ns"
echo "err_end_mv = $&err_end_mv"
.endc
.end
