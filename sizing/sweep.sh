#!/bin/sh
# Read bench at sf and fs (40 samples) and hold bench at ff, sf and fs for a
# list of design settings. Each setting runs in a copy of the committed tree
# under build/sweep, with the named values of designs/gc2t.tcl changed:
#   sizing/sweep.sh "wwl_edge_ns=0.8" "wwl_edge_ns=1.0"
#   sizing/sweep.sh "v1_min=0.85 t_sense_ns=30" "v1_min=0.82 t_sense_ns=60"
set -eu
cd "$(dirname "$0")/.."
[ $# -gt 0 ] || { echo "usage: sizing/sweep.sh \"KEY=VALUE ...\" ..." >&2; exit 1; }
jobs=${JOBS:-2}
copy=build/sweep
rm -rf "$copy"
mkdir -p "$copy"
git archive HEAD | tar -x -C "$copy"
cd "$copy"
cp designs/gc2t.tcl design.orig
make layout netlist >build.txt 2>&1 || { echo "sweep: layout or netlist failed, see $copy/build.txt" >&2; exit 1; }

run=0
for setting in "$@"; do
    run=$((run + 1))
    cp design.orig designs/gc2t.tcl
    for pair in $setting; do
        key=${pair%%=*}
        value=${pair#*=}
        grep -q "^    $key " designs/gc2t.tcl || { echo "sweep: no $key in the design file" >&2; exit 1; }
        sed -i "s/^    $key .*/    $key $value/" designs/gc2t.tcl
        grep -q "^    $key $value\$" designs/gc2t.tcl || { echo "sweep: $key did not take $value" >&2; exit 1; }
    done
    make benches >>build.txt 2>&1 || { echo "sweep: benches failed for $setting" >&2; exit 1; }

    # READ AT SF AND FS
    for corner in sf fs; do
        out=read_${run}_$corner.txt
        signoff sim signoff/gc2t.toml read --corner $corner -j "$jobs" >$out 2>&1 || true
        separation=$(grep '^row separation,' $out || true)
        errors=$(grep '^row read_errors,' $out || true)
        [ -n "$separation" ] && [ -n "$errors" ] || { echo "sweep: no read rows for $setting at $corner, see $copy/$out" >&2; exit 1; }
        levels=$(grep "^read $corner mismatch:" $out | grep -oE '(background1_even_v|rbl1_ones_v|rbl1_zeros_v|rbl0_zeros_low_v)=[^,]*' | tr '\n' ' ')
        echo "$setting, read $corner: $levels| $separation | $errors"
    done

    # HOLD AT FF, SF AND FS
    for corner in ff sf fs; do
        out=hold_${run}_$corner.txt
        signoff sim signoff/gc2t.toml hold --corner $corner -j "$jobs" >$out 2>&1 || true
        margins=$(grep -oE '(margin1_mv|margin0_mv|v1_release_v)[ =]+[-0-9.e+]+' $out | tr -s ' ' | tr '\n' ' ')
        [ -n "$margins" ] || { echo "sweep: no hold margins for $setting at $corner, see $copy/$out" >&2; exit 1; }
        echo "$setting, hold $corner: $margins"
    done
done
