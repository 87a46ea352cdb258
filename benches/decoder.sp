decoder bench: every gain code loaded with LD through skewed G edges, Icarus co-simulation of rtl/vga_decoder.sv
* Run by benches/decoder.sh, which writes the code sources VG0..VG3 and the vector seq (the
* code loaded in each 2 ns slot) into loads.spice. The first 1 ns holds the power-on reset.
* In slot s, from 1 ns + 2s ns, the bits that change move 0 to 300 ps apart, LD rises at
* 0.45 ns, and the outputs are read twice: at 0.5 ns, where the register must still hold the
* previous code (code 0 from the reset before slot 0), and at 1.9 ns, where it must hold
* seq[s]. A code counts as wrong when any read of it differs from the code map.

.param dvdd=1.2
.include $ROOT/spice/vga_decoder.spice
.include loads.spice

vdvdd dvdd 0 {dvdd}
vpor por_n 0 pwl(0 0 0.2n 0 0.25n {dvdd})
vld ld 0 pulse(0 {dvdd} 1.45n 50p 50p 0.75n 2n)

xdec g0 g1 g2 g3 ld por_n dvdd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71
+ 0 vga_decoder_cosim

.control
set num_threads=1
* Units on IE at codes 0..15: the code map, kept here apart from the RTL's K_TABLE so that
* a slip in either shows.
compose kexp values 3 8 12 17 22 27 32 37 42 47 52 56 60 64 67 70

option noinit
tran 10p 65n
linearize
let tgrid = time[1] - time[0]
let dv = v(dvdd)[0]
let slots = length(seq)
let wrong = vector(16) * 0
let previous = 0
let s = 0
while s < slots
  let code = seq[s]
  let start = 1n + 2n * s

  * two reads: the held code before LD acts, the loaded code after it
  let r = 0
  while r < 2
    if r eq 0
      let held = previous
      let when = start + 0.5n
    else
      let held = code
      let when = start + 1.9n
    end
    let expect = kexp[held]
    let idx = floor(when / tgrid + 0.5)
    let bad = 0
    let i = 0
    while i < 72
      set tnode = "t$&i"
      let vb = v($tnode)[idx]
      let bit = -1
      if vb > 0.9 * dv
        let bit = 1
      end
      if vb < 0.1 * dv
        let bit = 0
      end
      if bit ne (i < expect)
        let bad = bad + 1
      end
      let i = i + 1
    end
    if bad > 0
      if r eq 0
        echo "slot $&s: $&bad of 72 outputs off code $&held's pattern before LD loads code $&code"
      else
        echo "slot $&s: $&bad of 72 outputs off code $&code's pattern after LD"
      end
      let wrong[held] = 1
    end
    let r = r + 1
  end
  let previous = code
  let s = s + 1
end
let nwrong = 16 * mean(wrong)
echo "codes loaded: $&slots loads, every code twice"
echo "wrong_outputs = $&nwrong"
.endc

.end
