celsiusflat-vga model drift: the model alone at every code, -40 to 125 C in 5 C steps
* Gain at 100 MHz at each code, temperature (every 5 C, and 27 C) and supply (2.375, 2.5
* and 2.625 V). Writes model_temp.dat (code, temperature, supply, gain in dB) for
* meas/drift.tcl.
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
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  foreach vdd 2.375 2.5 2.625
    alter vcc dc = $vdd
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
      echo "$&c $t $vdd $&g" >> model_temp.dat
      let c = c + 1
    end
  end
end
.endc
.end
