#!/usr/bin/env bash
# Runs one bench by hand, outside sign-off, from the project root:
#   flow/sim.sh deck BENCH [POST]     the plain deck benches/BENCH.sp (or BENCH, a path
#                                     ending in .sp), then POST
#   flow/sim.sh command BENCH CMD     a command bench, as sign-off runs one
# Settings from the environment (the Makefile passes them):
#   CORNER    typ | slow | fast   process, with the kit's matching resistor, capacitor
#                                 and HBT corners (slow: wcs, fast: bcs)
#   PASSIVES  typ | wcs | bcs     resistor and capacitor corner in place of the
#                                 process's (the crossings); MOS and HBT keep CORNER's
#   TEMP      Celsius (default 27); VDD volts (default 2.5); DVDD (default 1.2)
#   SEED      a mismatch sample number (1 or more), or empty for no mismatch
#   RUNS      the folder of the run folders (default build/sim)
# The run folder is RUNS/CORNER[_rPASSIVES]_TEMP_VDD[_sSEED]/BENCH. As sign-off does, it writes
# there the model header (header.spice) and the leaf cells (cells.spice), and runs POST
# or CMD with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner's settings set.
set -eu -o pipefail
mode=$1; bench=$2; post=${3:-}
corner=${CORNER:-typ}; temp=${TEMP:-27}; vdd=${VDD:-2.5}; dvdd=${DVDD:-1.2}; seed=${SEED:-}
passives=${PASSIVES:-}
case $corner in
    typ)  mos=tt; hbt=typ; dio=tt ;;
    slow) mos=ss; hbt=wcs; dio=ss ;;
    fast) mos=ff; hbt=bcs; dio=ff ;;
    *) echo "flow/sim.sh: CORNER must be typ, slow or fast, not '$corner'" >&2; exit 2 ;;
esac
case ${passives:-$hbt} in
    typ|wcs|bcs) pas=${passives:-$hbt} ;;
    *) echo "flow/sim.sh: PASSIVES must be typ, wcs or bcs, not '$passives'" >&2; exit 2 ;;
esac
: "${PDK_ROOT:?flow/sim.sh: PDK_ROOT is not set (the IHP SG13G2 kit is needed)}"
root=$(pwd)
[ -f build/rtl/vga_decoder.vvp ] || { echo "flow/sim.sh: build/rtl/vga_decoder.vvp missing (make rtl)" >&2; exit 2; }
deck=benches/$bench.sp
case $bench in *.sp) deck=$bench; bench=$(basename "$bench" .sp) ;; esac
run=$root/${RUNS:-build/sim}/${corner}${passives:+_r$passives}_${temp}_${vdd}${seed:+_s$seed}/$bench
mkdir -p "$run"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
mm=${seed:+_mismatch}
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for f in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$osdi/$f.osdi'"; done
    # the project's model, as sign-off loads it from [spice] osdi (make all builds it)
    [ ! -s "$root/build/model/celsiusflat_vga.osdi" ] || echo "osdi '$root/build/model/celsiusflat_vga.osdi'"
} > "$run/.spiceinit"
{
    for part in MOSlv:mos_$mos MOShv:mos_$mos RES:res_$pas CAP:cap_$pas HBT:hbt_$hbt; do
        echo ".lib $models/corner${part%%:*}.lib ${part#*:}$mm"
    done
    echo ".lib $models/cornerDIO.lib dio_$dio"
    echo ".option seed=${seed:-1} rshunt=1e9"   # as the sign-off configuration
    echo ".temp $temp"
    echo ".param vdd=$vdd dvdd=$dvdd"
} > "$run/header.spice"
cat netlist/vga_core.spice netlist/vga_unit.spice netlist/vga_follower.spice netlist/vga_bias.spice netlist/vga_por.spice netlist/vga_pulldown.spice > "$run/cells.spice"
export SPICE_USERINIT_DIR=$run SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice
export SIGNOFF_CORNER=$corner SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd SIGNOFF_DVDD=$dvdd SIGNOFF_SEED=$seed
case $mode in
deck)
    [ -f "$deck" ] || { echo "flow/sim.sh: no deck $deck" >&2; exit 2; }
    {
        head -n 1 "$deck"
        grep -v '^\.param vdd=' "$run/header.spice"
        tclsh flow/flatten.tcl "$root" "$deck" "$run" | tail -n +2 | sed -e '/^\.end\s*$/Id'
        echo ".param vdd=$vdd dvdd=$dvdd"   # last, as sign-off puts them: a deck's defaults yield
        echo ".end"
    } > "$run/run.sp"
    flow/run_ngspice.sh "$run/run.sp"
    grep -E '^[A-Za-z_]\w* += +[-+0-9.eEnaNinf]+\s*$' "$run/run.log" || true
    if [ -n "$post" ]; then bash -e -o pipefail -c "$post"; fi ;;
command)
    bash -e -o pipefail -c "$post" > "$run/command.log" 2>&1 || { tail -5 "$run/command.log" >&2; echo "flow/sim.sh: $bench failed, see $run/command.log" >&2; exit 1; }
    grep -E '^[A-Za-z_]\w* += +[-+0-9.eEnaNinf]+\s*$' "$run/command.log" || true ;;
*) echo "flow/sim.sh: mode is deck or command, not '$mode'" >&2; exit 2 ;;
esac
