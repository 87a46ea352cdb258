decoder bench: all 16 gain codes through the Icarus co-simulation of rtl/vga_decoder.sv

* Counts the codes whose 72 outputs are not exactly the thermometer of the expected count.
* Prints one figure: wrong_outputs = N (N wrong codes, 0..16).
* Run from the project root by benches/decoder.sh (it needs build/rtl/vga_decoder.vvp).

.param dvdd=1.2
.include $ROOT/spice/vga_decoder.spice

* DVDD supply: only the reference of the code sources and of the bit levels read below.
vdvdd dvdd 0 {dvdd}

* Code sources: a binary count, one code per 2 ns, code c held from 2c to 2c+2 ns
* (g0 = LSB). 50 ps edges.
vg0 g0 0 pulse(0 {dvdd}  2n 50p 50p  1.95n  4n)
vg1 g1 0 pulse(0 {dvdd}  4n 50p 50p  3.95n  8n)
vg2 g2 0 pulse(0 {dvdd}  8n 50p 50p  7.95n 16n)
vg3 g3 0 pulse(0 {dvdd} 16n 50p 50p 15.95n 32n)

xdec g0 g1 g2 g3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71
+ 0 vga_decoder_cosim

.control
set num_threads=1
* Expected count of units on IE per code 0..15. Must follow the code map K_TABLE in
* rtl/vga_decoder.sv: change both together.
compose kexp values 3 8 12 17 22 27 32 37 42 47 52 56 60 64 67 70

* no listing of the initial solution (72 outputs)
option noinit
* 10 ps steps, then resampled on the uniform 10 ps grid of the step
tran 10p 32n
linearize
let tgrid = time[1] - time[0]
let dv = v(dvdd)[0]
let nwrong = 0
let c = 0
while c < 16
  * sample in the middle of the code's slot: 2c + 1 ns
  let idx = floor((2 * c + 1) * 1n / tgrid + 0.5)
  let k = kexp[c]
  let bad = 0
  let i = 0
  while i < 72
    set tnode = "t$&i"
    let vb = v($tnode)[idx]
    if vb > 0.9 * dv
      let bit = 1
    else
      if vb < 0.1 * dv
        let bit = 0
      else
        let bit = -1
      end
    end
    if bit ne (i < k)
      let bad = bad + 1
    end
    let i = i + 1
  end
  if bad > 0
    echo "code $&c: $&bad of 72 outputs wrong (expected $&k units on)"
    let nwrong = nwrong + 1
  end
  let c = c + 1
end
echo "wrong_outputs = $&nwrong"
.endc

.end
