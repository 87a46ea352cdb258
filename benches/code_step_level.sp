celsiusflat-vga code-step bench, first process: the drive for 400 mVppd out at 1 GHz
* The whole VGA at one code with the decoder's outputs fixed (benches/fixed_code.sh), as
* design review DR15 asks: the live run that follows cannot rescale its own drive. A
* small level gives the gain at 1 GHz; a run at the scaled drive is measured again and
* the drive corrected once more. Prints drive_pk, the source's differential peak, V.
* G and LD are left to their pull-downs: the decoder's outputs are fixed sources here.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
.param vin_small=5m
.csparam vin_small={vin_small}
VD vd 0 sin(0 {vin_small} 1g 0 0 0)
.option method=gear
.option klu
.control
set num_threads=1
save outp outn

* small level: third period
tran 5p 3n 0 5p
linearize
let vod = v(outp) - v(outn)
let third = vod[400,600]
let ppd = vecmax(third) - vecmin(third)
let vin_pk = vin_small*0.4/ppd
echo "small level: $&ppd V peak-to-peak out for $&vin_small V peak in"
* the next tran makes a new plot: carry the drive as a variable
set drive = "$&vin_pk"

* at the scaled drive: fourth period
alter @vd[sin] = [ 0 $drive 1g 0 0 0 ]
tran 5p 4n 0 5p
linearize
let vod = v(outp) - v(outn)
let fourth = vod[600,800]
let ppd = vecmax(fourth) - vecmin(fourth)
echo "scaled drive: $&ppd V peak-to-peak out for $drive V peak in"
let drive_pk = $drive*0.4/ppd
echo "drive_pk = $&drive_pk"
.endc
.end
