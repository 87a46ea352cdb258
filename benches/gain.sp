celsiusflat-vga gain bench: small-signal gain of all 16 codes at their operating points
* The whole VGA at transistor level: 50 ohm per source leg, 50 fF per output leg, input
* common mode VCC - 0.85 V + vcm_off (benches/fixture.spice). Run by benches/gain.sh, which
* puts in place of the decoder 72 fixed sources and the 16 codes' patterns from one Icarus
* run (vectors code0 .. code15, in volts). Each code's pattern is altered in, then the
* differential gain at 100 MHz at the code's operating point: above the HBTs' thermal corner
* (about 30 MHz), so the gain is the one at the settled operating point, and well below
* the roll-off. Each of the first `conditions` entries of the vectors condition_temp and
* condition_vdd (set by benches/gain.sh, with the input common mode VCC - 0.85 V +
* vcm_off) is set in turn, and its 16 gains go to gain_kK.dat (code, gain in dB);
* meas/steps.tcl prints gain_max_db, gain_min_db, step_max_db and step_min_db from one. At the codes marked in the vector
* swept the same analysis runs from 100 MHz to 40 GHz at 40 points a decade, and the sweep
* goes to ac_cCODE.dat for meas/bandwidth.tcl.
.include $ROOT/benches/cells.spice
.include $ROOT/spice/vga_decoder.spice
.include $ROOT/benches/fixture.spice
VD vd 0 dc 0 ac 1
VG0 g0 0 dc 0
VG1 g1 0 dc 0
VG2 g2 0 dc 0
VG3 g3 0 dc 0
* LD loaded each code in the decoder's own run (benches/decoder_codes.sp); with the outputs
* fixed here it only needs a level
VLD ld 0 dc 0
* The direct Newton start of the operating point fails at every code and gmin stepping
* finds it, so the direct start is skipped. KLU, twice as fast, failed at typ, code 13.
* Gmin steps of 2.5 in place of 10 fail less often: 22 % less CPU time over typ, slow at
* 125 C and 2.625 V and three mismatch samples, with the same gains within 1e-8 dB.
.option noopiter gminfactor=2.5
.control
set num_threads=1
* every node's vectors of every analysis would stay in memory, about 86 MB an operating
* point (1.2 GB for 16 codes, 12 GB for the drift bench's 144)
save outp outn
set wr_singlescale
set wr_vecnames=false
let gains = vector(16)
let codes = vector(16)
set param = "[dc]"
let k = 0
while k < conditions
  let condition_t = condition_temp[k]
  let condition_v = condition_vdd[k]
  let cm_level = condition_v - 0.85 + vcm_off
  option temp = $&condition_t
  alter vcc dc = $&condition_v
  alter vcm dc = $&cm_level
  echo "condition $&k: $&condition_t C, $&condition_v V"

  let c = 0
  while c < 16
    set name = "code$&c"
    let pattern = $name
    let high = vecmax(pattern)
    let b = 0
    while b < 4
      let bit = floor(c/2^b) - 2*floor(c/2^(b + 1))
      let level = bit*high
      alter vg$&b dc = $&level
      let b = b + 1
    end
    let i = 0
    while i < 72
      let level = pattern[i]
      alter v.xdut.xctrl.xdec.vt$&i dc = $&level
      let i = i + 1
    end

    let units = 0
    let i = 0
    while i < 72
      set source = "@v.xdut.xctrl.xdec.vt$&i$param"
      if $source > high/2
        let units = units + 1
      end
      let i = i + 1
    end

    if swept[c] > 0.5
      ac dec 40 100meg 40g
      let gdb = db(v(outp) - v(outn))
      wrdata ac_c{$&c}.dat gdb
      let gains[c] = gdb[0]
    else
      ac lin 1 100meg 100meg
      let gains[c] = db(v(outp) - v(outn))
    end
    let codes[c] = c
    let g = gains[c]
    echo "code $&c: $&units of 72 steered units on IE, gain $&g dB at 100 MHz"
    let c = c + 1
  end
  setplot const
  setscale codes
  wrdata gain_k{$&k}.dat gains
  let k = k + 1
end
.endc
.end
