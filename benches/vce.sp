celsiusflat-vga vce bench: largest VCE of every npn13G2 with signal, codes 0 and 15
* The whole VGA at transistor level. One transient: code 0, then code 15 from 8 ns. In
* each code's 8 ns: 1 GHz at the level for 400 mVppd differential out at that code's
* typical gain (1 to 4 ns), then the 400 mVppd differential overdrive at the input
* (source open-circuit, 5 to 8 ns), with 100 ps amplitude ramps (design review DR7).
* VCE of each HBT class is taken from its collector and emitter nodes; diode-connected
* devices have VCE = VBE. Prints vce_max_v (all npn13G2), the largest per class, the
* smallest quad VCE (signal and balance pairs) at the 400 mVppd-out level (DR5) and under
* overdrive, the follower tails' VDS range (hv
* NMOS) and the highest drain voltage of the lv unit switches (IE, IX, IB/2, dump nodes).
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
tran 10p 16n
let vcc = v(vcc)
let op = v(xdut.op)
let on = v(xdut.on)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let vcf = v(xdut.xfol.cf)
* the largest over time of each device's VCE, gathered per class as a vector
let q_in = vector(2)
let q_in[0] = vecmax(dp - v(xdut.ibp))
let q_in[1] = vecmax(dn - v(xdut.ibn))
let q_d = vector(2)
let q_d[0] = vecmax(vcc - dp)
let q_d[1] = vecmax(vcc - dn)
let q_s = vector(2)
let q_s[0] = vecmax(op - v(xdut.ie))
let q_s[1] = vecmax(on - v(xdut.ie))
let q_b = vector(2)
let q_b[0] = vecmax(op - v(xdut.ix))
let q_b[1] = vecmax(on - v(xdut.ix))
let q_k = vector(2)
let q_k[0] = vecmax(op - on)
let q_k[1] = vecmax(on - op)
let q_f = vector(2)
let q_f[0] = vecmax(vcf - v(outp))
let q_f[1] = vecmax(vcf - v(outn))
let q_dump = vector(2)
let q_dump[0] = vecmax(v(xdut.xctrl.dc) - v(xdut.xctrl.dump))
let q_dump[1] = vecmax(vcc - v(xdut.xctrl.dc))
let q_bb = vector(1)
let q_bb[0] = vecmax(vcc - v(xdut.vbb))
* the quad's smallest VCE in the 400 mVppd-out windows (DR5) and in the overdrive ones
let qs1 = op - v(xdut.ie)
let qs2 = on - v(xdut.ie)
let qb1 = op - v(xdut.ix)
let qb2 = on - v(xdut.ix)
let quadv = (qs1 + qs2 - abs(qs1 - qs2))/2
let quadw = (qb1 + qb2 - abs(qb1 - qb2))/2
let quadt = (quadv + quadw - abs(quadv - quadw))/2
meas tran qn0 min quadt from=1.2n to=3.9n
meas tran qn15 min quadt from=9.2n to=11.9n
meas tran qo0 min quadt from=5.2n to=7.9n
meas tran qo15 min quadt from=13.2n to=16n
let quad_sig = (qn0 + qn15 - abs(qn0 - qn15))/2
let quad_ovd = (qo0 + qo15 - abs(qo0 - qo15))/2
let tails = vector(4)
let tails[0] = vecmin(v(outp))
let tails[1] = vecmin(v(outn))
let tails[2] = vecmax(v(outp))
let tails[3] = vecmax(v(outn))
let sw = vector(5)
let sw[0] = vecmax(v(xdut.ie))
let sw[1] = vecmax(v(xdut.ix))
let sw[2] = vecmax(v(xdut.ibp))
let sw[3] = vecmax(v(xdut.ibn))
let sw[4] = vecmax(v(xdut.xctrl.dump))
let every = vector(8)
let every[0] = vecmax(q_in)
let every[1] = vecmax(q_d)
let every[2] = vecmax(q_s)
let every[3] = vecmax(q_b)
let every[4] = vecmax(q_k)
let every[5] = vecmax(q_f)
let every[6] = vecmax(q_dump)
let every[7] = vecmax(q_bb)
let r = vecmax(q_in)
echo "vce_input_pair_v = $&r"
let r = vecmax(q_d)
echo "vce_diode_pair_v = $&r"
let r = vecmax(q_s)
echo "vce_signal_pair_v = $&r"
let r = vecmax(q_b)
echo "vce_balance_pair_v = $&r"
let r = vecmax(q_k)
echo "vce_clamp_v = $&r"
let r = vecmax(q_f)
echo "vce_follower_v = $&r"
let r = vecmax(q_dump)
echo "vce_dump_v = $&r"
let r = vecmax(q_bb)
echo "vce_vbb_diode_v = $&r"
let r = vecmax(every)
echo "vce_max_v = $&r"
echo "quad_vce_min_v = $&quad_sig"
echo "quad_vce_min_overdrive_v = $&quad_ovd"
let r = vecmin(tails)
echo "tail_vds_min_v = $&r"
let r = vecmax(tails)
echo "tail_vds_max_v = $&r"
let r = vecmax(sw)
echo "switch_drain_max_v = $&r"
.endc
.end
