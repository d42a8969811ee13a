#!/bin/sh
# Read bench at sf and fs (40 samples) and hold bench at ff, sf and fs for a
# range of WWL edges. Each edge runs in a copy of the committed tree under build/edge, with
# wwl_edge_ns changed in the copy's design file.
set -eu
cd "$(dirname "$0")/.."
edges=${*:-0.2 0.5 1}
jobs=${JOBS:-2}
copy=build/edge
rm -rf "$copy"
mkdir -p "$copy"
git archive HEAD | tar -x -C "$copy"
cd "$copy"
cp designs/gc2t.tcl design.orig
make layout netlist >build.txt 2>&1 || { echo "edge: layout or netlist failed, see $copy/build.txt" >&2; exit 1; }

for edge in $edges; do
    sed "s/^    wwl_edge_ns .*/    wwl_edge_ns $edge/" design.orig > designs/gc2t.tcl
    grep -q "^    wwl_edge_ns $edge\$" designs/gc2t.tcl || { echo "edge: no wwl_edge_ns in the design file" >&2; exit 1; }
    make benches >>build.txt 2>&1 || { echo "edge: benches failed for $edge ns" >&2; exit 1; }

    # READ AT SF AND FS
    for corner in sf fs; do
        signoff sim signoff/gc2t.toml read --corner $corner -j "$jobs" >read_${edge}_$corner.txt 2>&1 || true
        separation=$(grep '^row separation,' read_${edge}_$corner.txt || true)
        errors=$(grep '^row read_errors,' read_${edge}_$corner.txt || true)
        [ -n "$separation" ] && [ -n "$errors" ] || { echo "edge: no read rows for $edge ns at $corner, see $copy/read_${edge}_$corner.txt" >&2; exit 1; }
        levels=$(grep "^read $corner mismatch:" read_${edge}_$corner.txt | grep -oE '(background1_even_v|vclamp_mv|rbl1_zeros_v|rbl0_zeros_low_v|dout1_ones_v)=[^,]*' | tr '\n' ' ')
        echo "wwl_edge $edge ns, read $corner: $levels| $separation | $errors"
    done

    # HOLD AT FF, SF AND FS
    for corner in ff sf fs; do
        signoff sim signoff/gc2t.toml hold --corner $corner -j "$jobs" >hold_${edge}_$corner.txt 2>&1 || true
        margins=$(grep -oE '(margin1_mv|margin0_mv|v1_release_v)[ =]+[-0-9.e+]+' hold_${edge}_$corner.txt | tr -s ' ' | tr '\n' ' ')
        [ -n "$margins" ] || { echo "edge: no hold margins for $edge ns at $corner, see $copy/hold_${edge}_$corner.txt" >&2; exit 1; }
        echo "wwl_edge $edge ns, hold $corner: $margins"
    done
done
