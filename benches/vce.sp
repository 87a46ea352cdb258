celsiusflat-vga vce bench: largest VCE of every npn13G2 with signal, codes 0 and 15
* The whole VGA at transistor level. One transient: code 0, then code 15 from 8 ns. In
* each code's 8 ns: 1 GHz at the level for 400 mVppd differential out at that code's
* typical gain (1 to 4 ns), then the 400 mVppd differential overdrive at the input
* (source open-circuit, 5 to 8 ns), with 100 ps amplitude ramps (design review DR7).
* VCE of each HBT class is taken from its collector and emitter nodes; diode-connected
* devices have VCE = VBE. Prints vce_max_v (all npn13G2), the largest per class, the
* smallest quad VCE (signal and balance pairs, DR5), the follower tails' VDS range (hv
* NMOS) and the highest drain voltage of the lv unit switches (IE, IX, IB/2, dump nodes).
.include $ROOT/benches/cells.spice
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
+ xdut.xcore.dp xdut.xcore.dn xdut.xfol.vcf xdut.xctrl.dc xdut.xctrl.dump
tran 10p 16n
let vcc = v(vcc)
let op = v(xdut.op)
let on = v(xdut.on)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let vcf = v(xdut.xfol.vcf)
* the largest over time of each device's VCE, gathered per class as a vector
let q_in = vector(2)
let q_in[0] = max(dp - v(xdut.ibp))
let q_in[1] = max(dn - v(xdut.ibn))
let q_d = vector(2)
let q_d[0] = max(vcc - dp)
let q_d[1] = max(vcc - dn)
let q_s = vector(2)
let q_s[0] = max(op - v(xdut.ie))
let q_s[1] = max(on - v(xdut.ie))
let q_b = vector(2)
let q_b[0] = max(op - v(xdut.ix))
let q_b[1] = max(on - v(xdut.ix))
let q_k = vector(2)
let q_k[0] = max(op - on)
let q_k[1] = max(on - op)
let q_f = vector(2)
let q_f[0] = max(vcf - v(outp))
let q_f[1] = max(vcf - v(outn))
let q_dump = vector(2)
let q_dump[0] = max(v(xdut.xctrl.dc) - v(xdut.xctrl.dump))
let q_dump[1] = max(vcc - v(xdut.xctrl.dc))
let q_bb = vector(1)
let q_bb[0] = max(vcc - v(xdut.vbb))
let quad = vector(4)
let quad[0] = min(op - v(xdut.ie))
let quad[1] = min(on - v(xdut.ie))
let quad[2] = min(op - v(xdut.ix))
let quad[3] = min(on - v(xdut.ix))
let tails = vector(4)
let tails[0] = min(v(outp))
let tails[1] = min(v(outn))
let tails[2] = max(v(outp))
let tails[3] = max(v(outn))
let sw = vector(5)
let sw[0] = max(v(xdut.ie))
let sw[1] = max(v(xdut.ix))
let sw[2] = max(v(xdut.ibp))
let sw[3] = max(v(xdut.ibn))
let sw[4] = max(v(xdut.xctrl.dump))
let every = vector(8)
let every[0] = max(q_in)
let every[1] = max(q_d)
let every[2] = max(q_s)
let every[3] = max(q_b)
let every[4] = max(q_k)
let every[5] = max(q_f)
let every[6] = max(q_dump)
let every[7] = max(q_bb)
let r = max(q_in)
echo "vce_input_pair_v = $&r"
let r = max(q_d)
echo "vce_diode_pair_v = $&r"
let r = max(q_s)
echo "vce_signal_pair_v = $&r"
let r = max(q_b)
echo "vce_balance_pair_v = $&r"
let r = max(q_k)
echo "vce_clamp_v = $&r"
let r = max(q_f)
echo "vce_follower_v = $&r"
let r = max(q_dump)
echo "vce_dump_v = $&r"
let r = max(q_bb)
echo "vce_vbb_diode_v = $&r"
let r = max(every)
echo "vce_max_v = $&r"
let r = min(quad)
echo "quad_vce_min_v = $&r"
let r = min(tails)
echo "tail_vds_min_v = $&r"
let r = max(tails)
echo "tail_vds_max_v = $&r"
let r = max(sw)
echo "switch_drain_max_v = $&r"
.endc
.end
