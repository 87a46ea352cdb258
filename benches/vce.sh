#!/usr/bin/env bash
# benches/vce.sh: the vce bench as a sign-off command bench, run from the project root.
# benches/vce.sp holds four transients, and d_cosim runs Icarus only once per ngspice
# process, so the decoder runs alone at each code first and the deck then runs with its
# outputs as fixed sources (as benches/fixed_code.sh does), one ngspice process per code,
# with every npn13G2's thermal node started at zero rise (flow/nodesets.sh).
# Each code's figures are printed with its code in front (c0_, c15_); then the figures of
# both codes together, under the names that the rows judge.
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
dvdd=${SIGNOFF_DVDD:-1.2}
codes="0 15"
fail() { echo "vce.sh: $*" >&2; exit 1; }

for code in $codes; do
    dir=$run/c$code
    mkdir -p "$dir/decoder"

    # decoder alone at the code, loaded by LD after a power-on reset
    {
        echo "decoder at code $code through d_cosim"
        echo ".param dvdd=$dvdd"
        echo ".include $root/spice/vga_decoder.spice"
        echo "VDVDD dvdd 0 {dvdd}"
        echo "VPOR por_n 0 pwl(0 0 0.1n 0 0.15n {dvdd})"
        for b in 0 1 2 3; do echo "VG$b g$b 0 dc {$(( (code >> b) & 1 ))*dvdd}"; done
        echo "VLD ld 0 pulse(0 {dvdd} 0.3n 50p 50p 0.4n)"
        echo "Xdec g0 g1 g2 g3 ld por_n dvdd $(seq -s ' ' -f 't%g' 0 71) 0 vga_decoder_cosim"
        echo ".control"
        echo "set num_threads=1"
        echo "tran 10p 1n"
        echo "let i = 0"
        echo "while i < 72"
        echo '  set tn = "t$&i"'
        echo '  let vb = v($tn)[length(v($tn)) - 1]'
        echo '  echo "bit $&i $&vb"'
        echo "  let i = i + 1"
        echo "end"
        echo ".endc"
        echo ".end"
    } > "$dir/decoder/dec.sp"
    tclsh flow/flatten.tcl "$root" "$dir/decoder/dec.sp" "$dir/decoder" > "$dir/decoder/run.sp"
    flow/run_ngspice.sh "$dir/decoder/run.sp" || fail "code $code: the decoder run failed"
    n=$(grep -c '^bit ' "$dir/decoder/run.log" || true)
    [ "$n" = 72 ] || fail "code $code: the decoder run printed $n of 72 outputs"

    # its outputs as fixed sources, with the code's pins and LD
    {
        echo "* The decoder's outputs at code $code, as d_cosim (Icarus) gave them; written by benches/vce.sh"
        for b in 0 1 2 3; do echo "VG$b g$b 0 dc {$(( (code >> b) & 1 ))*dvdd}"; done
        echo "VLD ld 0 pulse(0 {dvdd} 0.3n 50p 50p 0.4n)"
        echo ".subckt vga_decoder_cosim g0 g1 g2 g3 ld por_n dvdd $(seq -s ' ' -f 't%g' 0 71) gnd"
        awk -v dv="$dvdd" '/^bit /{ lvl = ($3 > 0.9*dv) ? "{dvdd}" : (($3 < 0.1*dv) ? "0" : "bad");
            if (lvl == "bad") { print "decoder output " $2 " at " $3 " V is not a logic level" > "/dev/stderr"; exit 1 }
            print "Vt" $2 " t" $2 " gnd dc " lvl }' "$dir/decoder/run.log"
        echo ".ends vga_decoder_cosim"
    } > "$dir/therm.spice"
    echo "decoder at code $code: $(grep -c 'dc {dvdd}$' "$dir/therm.spice") of 72 steered units on IE"

    # the deck at the code
    sed -e "s|^\.include \$ROOT/spice/vga_decoder.spice|.include $dir/therm.spice|" \
        -e "s|^\.include \$ROOT/benches/cells.spice|.include $SIGNOFF_NETLIST|" benches/vce.sp > "$dir/vce.in.sp"
    grep -q "^\.include $dir/therm.spice" "$dir/vce.in.sp" || fail "the deck does not include spice/vga_decoder.spice"
    {
        head -n 1 "$dir/vce.in.sp"
        cat "$SIGNOFF_HEADER"
        tclsh flow/flatten.tcl "$root" "$dir/vce.in.sp" "$dir" | tail -n +2 | sed -e '/^\.end\s*$/Id'
    } > "$dir/vce.body.sp"
    { cat "$dir/vce.body.sp"; bash flow/nodesets.sh "$dir/vce.body.sp"; echo ".end"; } > "$dir/vce.sp" \
        || fail "code $code: no thermal nodes to start"
    start=$(date +%s)
    flow/run_ngspice.sh "$dir/vce.sp" || { tail -n 20 "$dir/vce.log"; fail "code $code: the bench run failed"; }
    grep -E '^source level' "$dir/vce.log" | sed "s/^/code $code: /"
    echo "code $code: ngspice took $(( $(date +%s) - start )) s"
    sed -n -E "s/^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$/c${code}_\1 = \2/p" "$dir/vce.log" > "$dir/figures.txt"
    [ "$(grep -c . "$dir/figures.txt")" = 19 ] || fail "code $code: the deck printed $(grep -c . "$dir/figures.txt") of 19 figures"
    cat "$dir/figures.txt"
done

# both codes: the largest of each maximum, the smallest of each minimum; the level and the
# recovery at each code
cat "$run"/c*/figures.txt | awk '
    { split($1, part, "_"); code = part[1]; name = substr($1, length(code) + 2); v = $3 + 0
      if (name ~ /^vout_mvppd$/) { printf "vout_%s_mvppd = %s\n", code, $3; next }
      if (name ~ /_min_|_min$/) { if (!(name in best) || v < best[name]) best[name] = v }
      else if (!(name in best) || v > best[name]) best[name] = v
      order[name] = NR }
    END { n = 0; for (k in order) keys[++n] = k
          for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (order[keys[j]] < order[keys[i]]) { t = keys[i]; keys[i] = keys[j]; keys[j] = t }
          for (i = 1; i <= n; i++) printf "%s = %.6g\n", keys[i], best[keys[i]] }'
