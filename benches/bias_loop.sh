#!/usr/bin/env bash
# benches/bias_loop.sh: the bias loop's DC loop gain, broken at VSW, run once outside CI
# through flow/sim.sh (command mode) at one corner. The bias block alone with an ideal
# 100 uA reference: the closed loop's operating point gives VSW; then the gates that VSW
# drives inside the block (the cascodes XMRC and XMAC, the start-up sense XMSU2) move to a
# test source at that voltage, and the loop gain is the slope of the returned VSW against
# the test source over +-1 mV (positive: positive feedback); loop_gain_db is its magnitude. The converter's loads on VSW
# are gates and inverters, which draw no DC current, so they are left out.
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
run=$SIGNOFF_DIR
fail() { echo "bias_loop.sh: $*" >&2; exit 1; }

sed -e '/^\.subckt vga_bias /,/^\.ends/!d' "$SIGNOFF_NETLIST" > "$run/bias_closed.spice"
sed -e 's/^\.subckt vga_bias iref /.subckt vga_bias_open vt iref /' \
    -e 's/^\(XMRC iref \)vsw /\1vt /' -e 's/^\(XMAC pd \)vsw /\1vt /' -e 's/^\(XMSU2 su \)vsw /\1vt /' \
    "$run/bias_closed.spice" > "$run/bias_open.spice"
[ "$(grep -c ' vt ' "$run/bias_open.spice")" = 4 ] || fail "the break at VSW did not find XMRC, XMAC and XMSU2 in vga_bias"

{
    echo "bias loop gain, broken at VSW"
    cat "$SIGNOFF_HEADER" "$run/bias_closed.spice" "$run/bias_open.spice"
    cat <<'EOF'
VCC vcc 0 {vdd}
IREF1 vcc iref1 100u
IREF2 vcc iref2 100u
Xclosed iref1 vbn1 vsw1 vbb1 vbf1 vcc 0 vga_bias
VT vt 0 dc 0
Xopen vt iref2 vbn2 vsw2 vbb2 vbf2 vcc 0 vga_bias_open
.nodeset v(iref1)=0.5 v(vsw1)=0.8 v(iref2)=0.5 v(vsw2)=0.8
.control
set num_threads=1
op
let vc = v(vsw1)
set vc = "$&vc"
let lo = $vc - 1m
let hi = $vc + 1m
set hi = "$&hi"
alter vt dc = $&lo
op
let ret = v(vsw2)
set retlo = "$&ret"
alter vt dc = $hi
op
let ret = v(vsw2)
let vsw_closed = $vc
let loop_gain = (ret - $retlo)/2m
let loop_gain_db = db(abs(loop_gain))
echo "vsw_closed_v = $&vsw_closed"
echo "loop_gain = $&loop_gain"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
EOF
} > "$run/bias_loop.sp"
flow/run_ngspice.sh "$run/bias_loop.sp" || fail "the run failed"
grep -E '^(vsw_closed_v|loop_gain|loop_gain_db) = ' "$run/bias_loop.log"
