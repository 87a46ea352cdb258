celsiusflat-vga loop bench: the gain cell's current gain against IE/IB, codes 0 and 15
* The drawn core (vga_core) alone, with ideal tails at the currents of codes 0 and 15
* (the code map: k = 3 and 70 steered units on IE, so IB = (86 - k) x 50 uA and
* IE = 6.4 mA - IB; IX = IB) and its outputs held at VCC - 0.70 V, the load drop d.
* Current gain = change of the signal pair's differential collector current over the
* change of the input pair's, for a +-2 mV differential input step (two operating
* points). Design review DR1: with the HBTs' ohmic emitter resistance in the loop the
* gain is (IE/IB)(1 + rD ID/VT)/(1 + rS IS/VT). Prints ai_db_cN, ieib_db_cN and their
* difference loop_db_cN for N = 0 and 15; the model's fit is to use the same figures.
* benches/loop.sh runs it on a copy of the core's netlist with ammeters in the input and
* signal pairs' collectors (AM_QP, AM_QN, AM_SP, AM_SN stand for their currents) and,
* on the drawn core, the loop legs' resistance that extraction leaves out.
.include $ROOT/benches/cells.spice
.param ib0=4.15m
VCC vcc 0 {vdd}
XQV vcc vcc vbb 0 npn13G2 Nx=1
IBB vbb 0 100u
VIP inp 0 dc {vdd-0.85}
VIN inn 0 dc {vdd-0.85}
VOP op 0 dc {vdd-0.70}
VON on 0 dc {vdd-0.70}
IB1 ibp 0 dc {ib0/2}
IB2 ibn 0 dc {ib0/2}
IE ie 0 dc {6.4m-ib0}
IX ix 0 dc {ib0}
XDUT inp inn op on ie ibp ibn ix vbb vbb vcc 0 vga_core
.control
set num_threads=1
op
let vhi = v(vcc) - 0.85 + 1m
let vlo = v(vcc) - 0.85 - 1m
set vhi = "$&vhi"
set vlo = "$&vlo"
destroy $curplot
foreach code 0 15
  if $code = 0
    set ib = 4.15e-3
  else
    set ib = 0.8e-3
  end
  let half = $ib/2
  let ie = 6.4e-3 - $ib
  alter ib1 dc = $&half
  alter ib2 dc = $&half
  alter ie dc = $&ie
  alter ix dc = $ib
  foreach sgn 1 2
    if $sgn = 1
      alter vip dc = $vhi
      alter vin dc = $vlo
    else
      alter vip dc = $vlo
      alter vin dc = $vhi
    end
    op
    let qin = AM_QP - AM_QN
    let qout = AM_SP - AM_SN
    set qin_$sgn = "$&qin"
    set qout_$sgn = "$&qout"
    destroy $curplot
  end
  let ai = abs(($qout_1 - $qout_2)/($qin_1 - $qin_2))
  let ai_db = db(ai)
  let ieib_db = db(ie/$ib)
  let loop_db = ai_db - ieib_db
  echo "ai_db_c$code = $&ai_db" >> loop.txt
  echo "ieib_db_c$code = $&ieib_db" >> loop.txt
  echo "loop_db_c$code = $&loop_db" >> loop.txt
end
.endc
.end
