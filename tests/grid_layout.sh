#!/bin/sh
# Sign-off drc, lvs and lef of the tile and the array at the corners of the
# size grid that the generator draws. Each corner builds in a copy of the
# committed tree under build/grid, so the working tree is never touched.
set -eu
cd "$(dirname "$0")/.."
grid=build/grid
rm -rf "$grid"
mkdir -p "$grid"
git archive HEAD | tar -x -C "$grid"
cd "$grid"
cp designs/gc2t.tcl design.orig
status=0
for mr_w in 0.42 1.26; do for mr_l in 0.25 0.5; do for mw_w in 0.42 1.26; do for mw_l in 0.15 0.5; do
    sed -e "s/^    mr_w .*/    mr_w        $mr_w/" -e "s/^    mr_l .*/    mr_l        $mr_l/" \
        -e "s/^    mw_w .*/    mw_w        $mw_w/" -e "s/^    mw_l .*/    mw_l        $mw_l/" \
        design.orig > designs/gc2t.tcl
    corner="MR $mr_w/$mr_l MW $mw_w/$mw_l"
    if ! make layout netlist >build.txt 2>&1; then
        echo "$corner: build failed"
        status=1
        continue
    fi
    signoff run signoff/gc2t.toml --only drc,lvs,lef >signoff.txt 2>&1 || true
    verdict=$(grep -E '^(PASS|FAIL)  ' signoff.txt | awk '{printf "%s %s; ", $2, $1}')
    echo "$corner: $verdict"
    grep -q '^FAIL  ' signoff.txt && status=1
    grep -Eq '^PASS  drc' signoff.txt && grep -Eq '^PASS  lvs' signoff.txt && grep -Eq '^PASS  lef' signoff.txt || status=1
done; done; done; done
exit $status
