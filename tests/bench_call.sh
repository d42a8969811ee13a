#!/usr/bin/env bash
# The user's bench call, which ends with compare, and the calls it must
# refuse. cace/gc2t.yaml must be what the call writes.
cd "$(dirname "$0")/.."
status=0

# THE CALL
start=$(date +%s)
bin/bugram bench gc2t -corners {tt ss ff sf fs} -mc 40 -seed 11 || { echo "bench_call: the call failed" >&2; exit 1; }
echo "bench_call: the call took $(( $(date +%s) - start )) s"
if ! git diff --exit-code -- cace/gc2t.yaml; then
    echo "bench_call: cace/gc2t.yaml is not what the call writes" >&2
    status=1
fi

# REFUSED CALLS
results=reports/gc2t/bench.csv
before=$(cksum <"$results")
for bad in "-corners nokit" "-mc -1" "-path spectre" "-benches nope" "-bogus 1"; do
    bin/bugram bench gc2t $bad >build/bench_refused.out 2>build/bench_refused.err
    code=$?
    lines=$(wc -l <build/bench_refused.err)
    if [ "$code" -ne 1 ] || [ "$lines" -ne 1 ] || [ "$(cksum <"$results")" != "$before" ]; then
        echo "bench_call: 'bench gc2t $bad' gave exit $code and $lines lines of error, or changed $results" >&2
        status=1
    else
        echo "bench_call: refused '$bad': $(cat build/bench_refused.err)"
    fi
done
exit $status
