#!/usr/bin/env bash
# benches/model.sh gain|temp|eye|ld: the model's command benches, run from the project root.
# Each fits the model in its own run folder first (model/fit.tcl), since benches share no
# results; exits non-zero when a simulation or the fit fails.
set -eu -o pipefail
mode=${1:?"benches/model.sh: name gain, temp, eye or ld"}
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
fail() { echo "model.sh: $mode: $*" >&2; exit 1; }
[ -s build/model/celsiusflat_vga.osdi ] || fail "no build/model/celsiusflat_vga.osdi (make all builds it)"

tclsh model/fit.tcl "$run/fit" > "$run/fit.out" || fail "the fit failed (see $run/fit.out)"

# a model deck with this corner's card
model_deck() {
    local name=$1
    rm -f "$run/$name.dat"
    {
        head -n 1 "benches/$name.sp"
        cat "$SIGNOFF_HEADER"
        echo ".include $run/fit/model.spice"
        tclsh flow/flatten.tcl "$root" "benches/$name.sp" "$run" | tail -n +2 | sed -e '/^\.end\s*$/Id'
        echo ".end"
    } > "$run/$name.run.sp"
    flow/run_ngspice.sh "$run/$name.run.sp" || fail "the $name run failed"
    [ -s "$run/$name.dat" ] || fail "the $name run wrote no $name.dat"
}

case $mode in
gain)
    model_deck model_gain
    bash benches/gain.sh temps=-40,27,125 dir="$run/transistors" > "$run/transistors.log" ||
        fail "the gain bench at -40, 27 and 125 C failed (see $run/transistors.log)"
    while read -r k temp vdd; do
        awk -v t=$temp '{ printf "%d %s %s\n", $1, t, $2 }' "$run/transistors/gain_k$k.dat"
    done < "$run/transistors/conditions.txt" > "$run/transistors.dat"
    awk 'NR == FNR { model[$2 " " $1] = $3; next }
         { key = $1 " " $2; if (!(key in model)) { print "no model gain for code " $1 " at " $2 " C" > "/dev/stderr"; exit 1 }
           print $1, $2, $3, model[key] }' "$run/model_gain.dat" "$run/transistors.dat" > "$run/model_error.dat" ||
        fail "the model and the transistors do not cover the same points"
    awk '{ printf "code %d at %s C: transistors %.3f dB, model %.3f dB, difference %+.3f dB\n", $1, $2, $3, $4, $4 - $3 }' \
        "$run/model_error.dat"
    tclsh meas/model_error.tcl "$run/model_error.dat" ;;
temp)
    model_deck model_temp
    tclsh meas/drift.tcl "$run/model_temp.dat" ;;
eye)
    model_deck model_eye
    tclsh meas/eye.tcl "$run/model_eye.dat" 100e-12 16 ;;
ld)
    rm -f "$run/model_ld_static.dat"
    model_deck model_ld
    [ -s "$run/model_ld_static.dat" ] || fail "the model_ld run wrote no model_ld_static.dat"
    awk 'NR == FNR { static[$1] = $2; next }
         { printf "hold %d: code %d, gain %.4f dB (static %.4f dB, %+.2e dB), largest change without LD %.2e dB\n",
                  FNR - 1, $1, $3, static[$1], $3 - static[$1], $2 }' \
        "$run/model_ld_static.dat" "$run/model_ld.dat"
    tclsh meas/model_ld.tcl "$run/model_ld_static.dat" "$run/model_ld.dat" ;;
*)
    fail "no mode '$mode'" ;;
esac
