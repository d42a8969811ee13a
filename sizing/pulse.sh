#!/bin/sh
# Retention bench at sf, 40 samples, for a range of shortest write pulses.
# Each pulse runs in a copy of the committed tree under build/pulse, with
# t_write_ns changed in the copy's design file.
set -eu
cd "$(dirname "$0")/.."
pulses=${*:-20 25 30 40 50}
copy=build/pulse
rm -rf "$copy"
mkdir -p "$copy"
git archive HEAD | tar -x -C "$copy"
cd "$copy"
cp designs/gc2t.tcl design.orig
make layout netlist >build.txt 2>&1 || { echo "pulse: layout or netlist failed, see $copy/build.txt" >&2; exit 1; }

for pulse in $pulses; do
    sed "s/^    t_write_ns .*/    t_write_ns  $pulse/" design.orig > designs/gc2t.tcl
    grep -q "^    t_write_ns  $pulse\$" designs/gc2t.tcl || { echo "pulse: no t_write_ns in the design file" >&2; exit 1; }
    make benches >>build.txt 2>&1 || { echo "pulse: benches failed for $pulse ns" >&2; exit 1; }
    signoff sim signoff/gc2t.toml retention --corner sf -j 2 >sim_$pulse.txt 2>&1 || true
    row=$(grep '^row retention,' sim_$pulse.txt || true)
    [ -n "$row" ] || { echo "pulse: no retention row for $pulse ns, see $copy/sim_$pulse.txt" >&2; exit 1; }
    levels=$(grep '^retention sf mismatch:' sim_$pulse.txt | grep -oE '(v0_release_v|v0_after_partner_v)=[^,]*' | tr '\n' ' ')
    echo "t_write $pulse ns: $levels| $row"
done
