celsiusflat-vga core_ac bench: the core alone, -3 dB bandwidth at code 15
* vga_core with ideal tails at code 15's currents (IB 0.8 mA as two 0.4 mA tails, IE 5.6 mA,
* IX 0.8 mA), the source's 50 ohm legs, and as its load the followers' input: one npn13G2
* Nx=2 per side on an ideal 2 mA tail into the limiting stage's 50 fF, plus the 6 fF of
* route from the core's edge to the followers. Prints gain_lf_db, peaking_db and bw_ghz
* of v(op) - v(on).
.include $ROOT/benches/cells.spice
VCC vcc 0 {vdd}
XQV vcc vcc vbb 0 npn13G2 Nx=1
IBB vbb 0 100u

* source, 1 V differential AC
VCM cm 0 dc {vdd-0.85}
VD vd 0 dc 0 ac 1
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp inp 50 noisy=0
RSN sn inn 50 noisy=0

* code 15's tails
IB1 ibp 0 dc 0.4m
IB2 ibn 0 dc 0.4m
IE ie 0 dc 5.6m
IX ix 0 dc 0.8m

XDUT inp inn op on ie ibp ibn ix vbb vbb vcc 0 vga_core

* followers' input and the route to them
VCF cf 0 dc {vdd-0.4}
XQF1 cf op outp 0 npn13G2 Nx=2
XQF2 cf on outn 0 npn13G2 Nx=2
ITP outp 0 dc 2m
ITN outn 0 dc 2m
CLP outp 0 50f
CLN outn 0 50f
CWP op 0 6f
CWN on 0 6f

.control
set num_threads=1
save op on outp outn
ac dec 40 100meg 40g
let gdb = db(v(op) - v(on))
let fdb = db(v(outp) - v(outn))
meas ac f_lf find fdb at=100meg
let f3 = f_lf - 3
meas ac ffol when fdb=f3 fall=1
meas ac fpk max fdb
meas ac gain_lf_db find gdb at=100meg
meas ac gain_pk_db max gdb
let peaking_db = gain_pk_db - gain_lf_db
let g3 = gain_lf_db - 3
meas ac f3db when gdb=g3 fall=1
let bw_ghz = f3db/1e9
print gain_lf_db peaking_db bw_ghz
.endc
.end
