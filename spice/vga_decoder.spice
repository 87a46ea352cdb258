* vga_decoder_cosim: the gain-code decoder rtl/vga_decoder.sv run by Icarus inside ngspice
* (XSPICE d_cosim, simulation "ivlng"). Needs build/rtl/vga_decoder.vvp, compiled with
*   iverilog -g2012 -s vga_decoder_cosim -o build/rtl/vga_decoder.vvp rtl/vga_decoder.sv
* (vga_decoder_cosim, in the same file, splits therm into ports of at most 32 bits for ivlng
* and holds the register at X while DVDD is down).
* Pins: g0..g3 gain code (g0 = LSB), ld load strobe, por_n power-on reset (from vga_por),
* t0..t71 thermometer, all DVDD levels against gnd; dvdd, read only for dvdd_ok.
* The bridges are ideal and take their levels from the parameter dvdd (every bench defines
* it), so they load no node.
* One instance per netlist: the Icarus runtime is loaded once per ngspice process.
* The .model of the d_cosim stays on one line: the sign-off tool replaces $ROOT in it.
*
* ivlng maps the top module's ports to the d_cosim vectors in port order, each port
* MSB first: the input vector is g[3] g[2] g[1] g[0] ld por_n dvdd_ok and the output
* vector is therm[71] .. therm[0] (therm_hi, therm_mid, then therm_lo).

.subckt vga_decoder_cosim
+ g0 g1 g2 g3 ld por_n dvdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 gnd

* Code, strobe and reset inputs: threshold at half of DVDD (0.54..0.66 V over the
* 1.08..1.32 V range). 50 ps rise/fall and delays everywhere: XSPICE's 1 ns defaults would
* shift the code by half a bench slot. The bridges share one delay, so the skew between G
* and LD reaches the register as it is at the pins.
.model vga_dec_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
a_in [%vd(g3 gnd) %vd(g2 gnd) %vd(g1 gnd) %vd(g0 gnd) %vd(ld gnd) %vd(por_n gnd)]
+ [dg3 dg2 dg1 dg0 dld dpor] vga_dec_in

* DVDD good: above 0.6 V, where the kit's sg13g2_dfrbp_1 still resets and clocks at ss,
* -40 C (from 0.45 V at typ); below it the register is held at X.
.model vga_dec_ok adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
a_ok [%vd(dvdd gnd)] [dok] vga_dec_ok

* The decoder: one input vector (g, ld, por_n, dvdd_ok), one output vector (therm).
.model vga_dec_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vga_decoder.vvp"] delay=50p
a_dec [dg3 dg2 dg1 dg0 dld dpor dok] [
+ dt71 dt70 dt69 dt68 dt67 dt66 dt65 dt64 dt63 dt62 dt61 dt60 dt59 dt58 dt57 dt56
+ dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48 dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40
+ dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32 dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24
+ dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ ] vga_dec_vvp

* Thermometer outputs: ideal DVDD-level drivers against gnd, 50 ps edges.
.model vga_dec_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=50p t_fall=50p
a_out [
+ dt71 dt70 dt69 dt68 dt67 dt66 dt65 dt64 dt63 dt62 dt61 dt60 dt59 dt58 dt57 dt56
+ dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48 dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40
+ dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32 dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24
+ dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ ] [
+ %vd(t71 gnd) %vd(t70 gnd) %vd(t69 gnd) %vd(t68 gnd) %vd(t67 gnd) %vd(t66 gnd) %vd(t65 gnd) %vd(t64 gnd)
+ %vd(t63 gnd) %vd(t62 gnd) %vd(t61 gnd) %vd(t60 gnd) %vd(t59 gnd) %vd(t58 gnd) %vd(t57 gnd) %vd(t56 gnd)
+ %vd(t55 gnd) %vd(t54 gnd) %vd(t53 gnd) %vd(t52 gnd) %vd(t51 gnd) %vd(t50 gnd) %vd(t49 gnd) %vd(t48 gnd)
+ %vd(t47 gnd) %vd(t46 gnd) %vd(t45 gnd) %vd(t44 gnd) %vd(t43 gnd) %vd(t42 gnd) %vd(t41 gnd) %vd(t40 gnd)
+ %vd(t39 gnd) %vd(t38 gnd) %vd(t37 gnd) %vd(t36 gnd) %vd(t35 gnd) %vd(t34 gnd) %vd(t33 gnd) %vd(t32 gnd)
+ %vd(t31 gnd) %vd(t30 gnd) %vd(t29 gnd) %vd(t28 gnd) %vd(t27 gnd) %vd(t26 gnd) %vd(t25 gnd) %vd(t24 gnd)
+ %vd(t23 gnd) %vd(t22 gnd) %vd(t21 gnd) %vd(t20 gnd) %vd(t19 gnd) %vd(t18 gnd) %vd(t17 gnd) %vd(t16 gnd)
+ %vd(t15 gnd) %vd(t14 gnd) %vd(t13 gnd) %vd(t12 gnd) %vd(t11 gnd) %vd(t10 gnd) %vd(t9 gnd) %vd(t8 gnd)
+ %vd(t7 gnd) %vd(t6 gnd) %vd(t5 gnd) %vd(t4 gnd) %vd(t3 gnd) %vd(t2 gnd) %vd(t1 gnd) %vd(t0 gnd)
+ ] vga_dec_out

.ends vga_decoder_cosim
