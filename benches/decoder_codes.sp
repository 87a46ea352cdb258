celsiusflat-vga decoder codes: the 72 decoder outputs of each of the 16 gain codes
* One Icarus run through d_cosim steps the code, one code per 2 ns slot, and loads it with a
* rising LD edge 0.5 ns into the slot, after a power-on reset in the first 0.2 ns. It prints
* each code's outputs, sampled 1.5 ns into its slot, as a line "code C: V0 V1 ... V71" in
* volts. benches/gain.sh turns these lines into the fixed sources of the gain deck.
.param dvdd=1.2
.include $ROOT/spice/vga_decoder.spice
VDVDD dvdd 0 {dvdd}
VPOR por_n 0 pwl(0 0 0.2n 0 0.25n {dvdd})
VG0 g0 0 pulse(0 {dvdd}  2n 50p 50p  1.95n  4n)
VG1 g1 0 pulse(0 {dvdd}  4n 50p 50p  3.95n  8n)
VG2 g2 0 pulse(0 {dvdd}  8n 50p 50p  7.95n 16n)
VG3 g3 0 pulse(0 {dvdd} 16n 50p 50p 15.95n 32n)
VLD ld 0 pulse(0 {dvdd} 0.5n 50p 50p 0.95n 2n)
Xdec g0 g1 g2 g3 ld por_n dvdd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71
+ 0 vga_decoder_cosim
.control
set num_threads=1
option noinit
tran 10p 32n
linearize
let tgrid = time[1] - time[0]
let pattern = vector(72)
let c = 0
while c < 16
  let idx = floor((2*c + 1.5)*1n/tgrid + 0.5)
  let i = 0
  while i < 72
    set tnode = "t$&i"
    let pattern[i] = v($tnode)[idx]
    let i = i + 1
  end
  echo "code $&c: $&pattern"
  let c = c + 1
end
.endc
.end
