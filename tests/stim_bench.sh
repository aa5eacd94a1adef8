#!/bin/sh
# stim_bench: the IP's logic in its self-checking bench, on the case files given or on every case in
# tests/cases/stim_bench
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/stim_bench}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)

# Case list
if [ $# -gt 0 ]; then
    for path in "$@"; do
        [ -f "$path" ] || { echo "error: no case file $path"; exit 1; }
        echo "$(cd "$(dirname "$path")" && pwd)/$(basename "$path")"
    done > "$out/cases.txt"
else
    ls "$root"/tests/cases/stim_bench/*.case > "$out/cases.txt" 2> /dev/null
fi
if [ ! -s "$out/cases.txt" ]; then
    echo "error: no case files"
    exit 1
fi

cd "$root" || exit 1
iverilog -g2012 -s stim_bench -o "$out/stim_bench.vvp" tests/stim_bench.sv rtl/errand_logic.sv \
    rtl/stim_seq.sv rtl/sar_cal.sv || exit 1
vvp -n "$out/stim_bench.vvp" +cases="$out/cases.txt" > "$out/stim_bench.log" 2>&1
status=$?
cat "$out/stim_bench.log"

# The bench ran only if it printed its count
if [ $status -ne 0 ] || ! grep -Eq '^failures = [0-9]+$' "$out/stim_bench.log"; then
    echo "error: stim_bench did not finish (vvp exit $status)"
    exit 1
fi
