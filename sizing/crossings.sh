#!/bin/sh
# Read and write benches of gc2t once at each crossing, nominal devices.
# Without an argument they run in a copy of the committed tree under
# build/crossings and the report goes to reports/gc2t here. Given a project
# folder, they run there as it stands and the report goes into that folder.
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
crossings="ss:27:0.7 ff:85:0.7 fs:85:0.7"
read_figures="sep_mv sep_ones_mv sep_zeros_mv vclamp_mv iclamp_ua sn1_read_v sn0_read_v errors access_ns"
write_figures="t90_ns t90_0_ns t90_1_ns v0_short_v v1_short_v vstress_v"
judged="sep_mv=separation_nominal errors=read_errors_nominal t90_ns=write vstress_v=stress"

# TREE
if [ $# -gt 0 ]; then
    [ -d "$1" ] || { echo "crossings: no folder $1" >&2; exit 1; }
    tree=$(cd "$1" && pwd)
    commit=$(git -C "$tree" rev-parse --short HEAD)
    changed=$(git -C "$tree" status --porcelain -- . ':!reports/gc2t/crossings.md' | wc -l | tr -d ' ')
    report=$tree/reports/gc2t/crossings.md
else
    tree=$root/build/crossings
    rm -rf "$tree"
    mkdir -p "$tree"
    git archive HEAD | tar -x -C "$tree"
    commit=$(git rev-parse --short HEAD)
    changed=0
    report=$root/reports/gc2t/crossings.md
fi
cd "$tree"
runs=build/crossings
rm -rf "$runs"
mkdir -p "$runs"
make layout netlist benches >"$runs/build.txt" 2>&1 || { echo "crossings: layout, netlist or benches failed, see $tree/$runs/build.txt" >&2; exit 1; }
v1_min=$(sed -n 's/^\.param.* v1_min=\([0-9.eE+-]*\).*/\1/p' build/benches/read.spice 2>/dev/null | head -n 1)

# RUNS
# Each run leaves one table row in $runs/BENCH.rows, the limits that signoff
# printed in $runs/limits and whatever the deck said in $runs/notes.
: >"$runs/limits"
: >"$runs/notes"
worst=0
for crossing in $crossings; do
    process=${crossing%%:*}
    rest=${crossing#*:}
    temp=${rest%%:*}
    vdd=${rest#*:}
    for bench in read write; do
        if [ "$bench" = read ]; then figures=$read_figures; else figures=$write_figures; fi
        out=$runs/${bench}_${process}_${temp}c_${vdd}v
        status=0
        signoff sim signoff/gc2t.toml "$bench" --corner "$process" --at "vdd=$vdd" --at "temp=$temp" --samples 0 -j 2 \
            --out "$out" >"$out.txt" 2>&1 || status=$?
        log=$(ls "$out/spec/$bench"/*/run.log 2>/dev/null | head -n 1 || true)
        verdict=0
        awk -v figures="$figures" -v judged="$judged" -v status="$status" -v simout="$out.txt" -v log_found="${log:+1}" \
            -v label="$process, $temp C, $vdd V" -v bench="$bench" -v limits="$runs/limits" -v notes="$runs/notes" '
            BEGIN {
                count = split(figures, names, " ")
                split(judged, pairs, " ")
                for (i in pairs) { split(pairs[i], pair, "="); row_of[pair[1]] = pair[2] }
            }
            FILENAME == simout && /^row [^ ,]+, / {
                name = $2; sub(/,$/, "", name)
                word = $0; sub(/^row [^ ,]+, /, "", word); sub(/:.*/, "", word)
                verdict[name] = word
                if (match($0, /\(at (least|most) [^)]*\)/)) limit[name] = substr($0, RSTART + 1, RLENGTH - 2)
                next
            }
            FILENAME == simout && !/^Not a sign-off/ { said[++lines] = $0; next }
            FILENAME == simout { next }
            /^[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*[-+0-9.]/ {
                name = $0; sub(/[ \t]*=.*/, "", name)
                value = $0; sub(/^[^=]*=[ \t]*/, "", value); sub(/[ \t].*/, "", value)
                printed[name]++
                if (value ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) found[name] = value
                next
            }
            /^read at .* s: / { reads[++read_lines] = $0; next }
            /^(stderr )?([Nn]ote|[Ww]arning|[Ee]rror|ERROR)[ :]/ && !/^Note: (Compatibility modes|Simulation executed)/ {
                print "- " label ", " bench ": " $0 >> notes
            }
            END {
                failed = 0; missed = 0; why = ""
                if (!log_found) { failed = 1; why = "no run log"; print "- " label ", " bench ": no run log" >> notes }
                cells = "| " label
                for (i = 1; i <= count; i++) {
                    name = names[i]
                    if (printed[name] != 1 || !(name in found)) {
                        failed = 1
                        cells = cells " | failed (" (printed[name] ? "printed " printed[name] " times" : "not printed") ")"
                        continue
                    }
                    cell = sprintf("%.4g", found[name])
                    if (name in row_of) {
                        row = row_of[name]
                        if (row in limit) print name "\t" row "\t" limit[row] >> limits
                        word = (row in verdict) ? verdict[row] : "no row " row
                        if (word == "met") cell = cell ", met"
                        else if (word == "missed") { cell = cell ", missed"; missed = 1 }
                        else { cell = cell ", failed (" word ")"; failed = 1 }
                    }
                    cells = cells " | " cell
                }
                if (bench == "read" && found["errors"] != "0")
                    for (i = 1; i <= read_lines; i++) print "- " label ", " bench ": " reads[i] >> notes
                if (status != 0 && !missed) {
                    failed = 1
                    if (why == "") why = "signoff sim exited " status
                    for (i = 1; i <= lines && i <= 5; i++) print "- " label ", " bench ", signoff sim: " said[i] >> notes
                }
                print cells " | " (failed ? "failed" (why == "" ? "" : " (" why ")") : missed ? "misses a limit" : "within limits") " |"
                exit (failed ? 2 : (missed ? 1 : 0))
            }' "$out.txt" "${log:-/dev/null}" >>"$runs/$bench.rows" || verdict=$?
        [ "$verdict" -le 2 ] || { echo "crossings: could not read the $bench run at $crossing" >&2; exit 1; }
        [ "$verdict" -le "$worst" ] || worst=$verdict
        echo "crossings: $bench at $process, $temp C, $vdd V: $(tail -n 1 "$runs/$bench.rows")"
    done
done

# REPORT
header() {
    line="| crossing"
    rule="|---"
    for name in $1; do
        limit=$(awk -F '\t' -v name="$name" '$1 == name { print " (" $3 ", row " $2 ")"; exit }' "$runs/limits")
        line="$line | $name$limit"
        rule="$rule|---"
    done
    echo "$line | result |"
    echo "$rule|---|"
}

if [ "$changed" -gt 0 ]; then
    paths=paths
    [ "$changed" -gt 1 ] || paths=path
    state="The tree was at commit $commit with uncommitted changes ($changed $paths in git status), so the figures belong to that commit plus those changes."
else
    state="The tree was at commit $commit, without uncommitted changes."
fi
above=$(awk -v v1="$v1_min" -v list="$crossings" 'BEGIN {
    n = split(list, all, " "); word = "every"
    for (i = 1; i <= n; i++) { split(all[i], part, ":"); if (v1 == "" || v1 + 0 <= part[3] + 0) word = "" }
    print word }')

mkdir -p "$(dirname "$report")"
{
    echo "Generated by \`sizing/crossings.sh\` from \`signoff sim\` runs of the read and write benches. Do not edit it by hand."
    echo
    echo "# gc2t benches at the crossings"
    echo
    echo "The read bench (a read column of 16 cells) and the write bench ran once at each crossing, with $(signoff --version 2>&1 | head -n 1). $state"
    echo "We read the crossings as $(echo "$crossings" | awk '{
        for (i = 1; i <= NF; i++) { split($i, part, ":"); text = text (i == 1 ? "" : i == NF ? " and " : ", ") part[1] " at " part[2] " C and " part[3] " V" }
        print text }')."
    echo "ss at 27 C and 0.9 V is the sign-off corner ss itself, so it was not run again."
    echo "Every run used nominal devices on the extracted tile, as \`signoff sim signoff/gc2t.toml BENCH --corner PROCESS --at vdd=VDD --at temp=TEMP --samples 0\`, and no design value was changed."
    if [ -n "$above" ]; then
        echo "Note that V1_min ($v1_min V) lies above VDD at $above crossing, and the read bench starts its selected 1 at V1_min."
    fi
    echo
    echo "A figure with a limit carries the verdict of the signoff row named in its heading. A run that broke, or a figure that was not printed, shows as failed."
    echo
    echo "## Read"
    echo
    header "$read_figures"
    cat "$runs/read.rows"
    echo
    echo "## Write"
    echo
    header "$write_figures"
    cat "$runs/write.rows"
    echo
    echo "## Printed by the runs"
    echo
    if [ -s "$runs/notes" ]; then
        cat "$runs/notes"
    else
        echo "No run printed a note, warning or error."
    fi
} >"$report"
echo "crossings: wrote $report"

case $worst in
    0) ;;
    1) echo "crossings: a figure misses its limit at a crossing" >&2; exit 1 ;;
    *) echo "crossings: a run failed or a figure is missing, see $tree/$runs" >&2; exit 1 ;;
esac
