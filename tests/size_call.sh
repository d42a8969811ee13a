#!/usr/bin/env bash
# The user's size call, which makes the device tables on first use, and the
# calls it must refuse. designs/gc2t.tcl must be what the call writes.
cd "$(dirname "$0")/.."
out=build/size
rm -rf "$out"
mkdir -p "$out"
call="-topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u"
status=0

# FIRST USE
# The call on existing tables is timed outside CI (reports/gc2t/size.md),
# so CI makes the tables and answers once.
start=$(date +%s)
bin/bugram size $call -write "$out/gc2t.tcl" | tee "$out/first.txt"
[ "${PIPESTATUS[0]}" -eq 0 ] || { echo "size_call: the call failed" >&2; exit 1; }
echo "size_call: the call, tables included, took $(( $(date +%s) - start )) s"
if ! diff -u designs/gc2t.tcl "$out/gc2t.tcl"; then
    echo "size_call: designs/gc2t.tcl is not what the call writes" >&2
    status=1
fi

# REFUSED CALLS
for bad in "-mw pfet_nokit" "-bogus 1" "-tret" "-tret 1" "-vdd 0.8 -v1min 0.72 -v0max 0.3"; do
    rm -f "$out/refused.tcl"
    bin/bugram size $call -write "$out/refused.tcl" $bad >"$out/refused.out" 2>"$out/refused.err"
    code=$?
    lines=$(wc -l <"$out/refused.err")
    if [ "$code" -ne 1 ] || [ "$lines" -ne 1 ] || [ -e "$out/refused.tcl" ]; then
        echo "size_call: 'size ... $bad' gave exit $code, $lines lines of error, file written: $([ -e "$out/refused.tcl" ] && echo yes || echo no)" >&2
        status=1
    else
        echo "size_call: refused '$bad': $(cat "$out/refused.err")"
    fi
done
exit $status
