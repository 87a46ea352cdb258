celsiusflat-vga code-step bench, first process: the drive for 400 mVppd out at 1 GHz
* The whole VGA at one code with the decoder's outputs fixed (benches/fixed_code.sh), as
* design review DR15 asks: the live run that follows cannot rescale its own drive. The
* drive is 400 mVppd over the small-signal gain at 1 GHz; at 400 mVppd the output is
* compressed by well under 1 % (thd bench), and the live run's level at the higher code
* is judged by rows of its own. Prints drive_pk, the source's differential peak, V.
* G and LD are left to their pull-downs: the decoder's outputs are fixed sources here.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
VD vd 0 dc 0 ac 1
.option method=gear
.control
set num_threads=1
ac lin 1 1g 1g
let gain = mag(v(outp) - v(outn))
let drive_pk = 0.2/gain
echo "gain at 1 GHz $&gain"
echo "drive_pk = $&drive_pk"
.endc
.end
