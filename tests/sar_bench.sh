#!/bin/sh
# sar_bench: the search logic's self-checking bench around the model, on the case files given or on
# every case in tests/cases/sar_bench
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sar_bench}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)

# Case list
if [ $# -gt 0 ]; then
    for path in "$@"; do
        [ -f "$path" ] || { echo "error: no case file $path"; exit 1; }
        echo "$(cd "$(dirname "$path")" && pwd)/$(basename "$path")"
    done > "$out/cases.txt"
else
    ls "$root"/tests/cases/sar_bench/*.case > "$out/cases.txt" 2> /dev/null
fi
if [ ! -s "$out/cases.txt" ]; then
    echo "error: no case files"
    exit 1
fi

cd "$root" || exit 1
iverilog -g2012 -s sar_bench -o "$out/sar_bench.vvp" model/errand_stim_rnm.sv tests/sar_bench.sv rtl/sar_cal.sv || exit 1
vvp -n "$out/sar_bench.vvp" +cases="$out/cases.txt" > "$out/sar_bench.log" 2>&1
status=$?
cat "$out/sar_bench.log"

# The bench ran only if it printed its count
if [ $status -ne 0 ] || ! grep -Eq '^failures = [0-9]+$' "$out/sar_bench.log"; then
    echo "error: sar_bench did not finish (vvp exit $status)"
    exit 1
fi
