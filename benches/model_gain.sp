celsiusflat-vga model gain: the model's gain at every code at -40, 27 and 125 C
* As the gain bench takes it: the small-signal gain at 100 MHz at each code's operating
* point. Writes model_gain.dat (temperature, code, gain in dB).
.include $ROOT/benches/model_fixture.spice
VD vd 0 dc 0 ac 1
VG0 g0 0 dc 0
VG1 g1 0 dc 0
VG2 g2 0 dc 0
VG3 g3 0 dc 0
* LD held high: the model's operating point then holds the code on G as loaded
VLD ld 0 dc {dvdd}
.csparam high={dvdd}
.control
pre_osdi $ROOT/build/model/celsiusflat_vga.osdi
set num_threads=1
foreach t -40 27 125
  option temp=$t
  let c = 0
  while c < 16
    let b = 0
    while b < 4
      let level = (floor(c/2^b) - 2*floor(c/2^(b + 1)))*high
      alter vg$&b dc = $&level
      let b = b + 1
    end
    ac lin 1 100meg 100meg
    let g = db(v(outp) - v(outn))
    echo "$t $&c $&g" >> model_gain.dat
    let c = c + 1
  end
end
.endc
.end
