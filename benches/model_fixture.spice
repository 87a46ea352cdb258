* Fixture of the model benches: the model in the gain benches' surroundings, 50 ohm per
* source leg and 50 fF per output leg. benches/model.sh adds the card vga_model that
* model/fit.tcl wrote. Each deck adds its own differential source VD (node vd), code
* sources VG0..VG3 and load strobe VLD. The input common mode is VCC - 0.85 V, so VCC can
* be altered alone.
VCC vcc 0 {vdd}
VDVDD dvdd 0 {dvdd}
IREF vcc iref 100u
VCMO vcc cm dc 0.85
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp inp 50 noisy=0
RSN sn inn 50 noisy=0
NDUT inp inn outp outn g0 g1 g2 g3 ld iref vcc dvdd 0 vga_model
CLP outp 0 50f
CLN outn 0 50f
