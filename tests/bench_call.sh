#!/usr/bin/env bash
# The short form of the user's bench call, through CACE, and the calls it
# must refuse. The committed datasheet and reports belong to the full call
# (make benchmark), so they are put aside first and put back at the end.
cd "$(dirname "$0")/.."
status=0
saved=build/bench_call
rm -rf "$saved"
mkdir -p "$saved"
kept="cace/gc2t.yaml reports/gc2t/bench.csv reports/gc2t/bench.md"
for file in $kept; do
    cp "$file" "$saved/$(basename "$file")" || exit 1
done
restore() {
    for file in $kept; do
        cp "$saved/$(basename "$file")" "$file"
    done
}
trap restore EXIT

# SHORT CALL
# Two corners, the nominal run and two samples of every bench: 30 runs
# through the datasheet, the templates, CACE, the record reader and compare.
start=$(date +%s)
bin/bugram bench gc2t -corners ss,fs -mc 2 -seed 11 -path cace | tee "$saved/call.txt"
code=${PIPESTATUS[0]}
echo "bench_call: the short call took $(( $(date +%s) - start )) s"
if [ "$code" -ne 0 ]; then
    echo "bench_call: the short call exited $code" >&2
    exit 1
fi

# Five benches keep 14 figures a run, so 2 corners of 3 runs give 84 records.
records=$(grep -vc '^#\|^figure,' reports/gc2t/bench.csv)
if [ "$records" -ne 84 ]; then
    echo "bench_call: the short call wrote $records records, not 84" >&2
    status=1
fi
for line in "bench: path cace, 84 figures" "lines flagged beyond a factor of 1.5"; do
    if ! grep -q "$line" "$saved/call.txt"; then
        echo "bench_call: the short call printed no line '$line'" >&2
        status=1
    fi
done
restore

# REFUSED CALLS
results=reports/gc2t/bench.csv
before=$(cksum <"$results")
for bad in "-corners nokit" "-mc -1" "-path spectre" "-benches nope" "-bogus 1"; do
    bin/bugram bench gc2t $bad >"$saved/refused.out" 2>"$saved/refused.err"
    code=$?
    lines=$(wc -l <"$saved/refused.err")
    if [ "$code" -ne 1 ] || [ "$lines" -ne 1 ] || [ "$(cksum <"$results")" != "$before" ]; then
        echo "bench_call: 'bench gc2t $bad' gave exit $code and $lines lines of error, or changed $results" >&2
        status=1
    else
        echo "bench_call: refused '$bad': $(cat "$saved/refused.err")"
    fi
done
exit $status
