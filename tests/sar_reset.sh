#!/bin/sh
# sar_reset: the IP's logic's outputs checked for X and Z from reset to DONE, in Icarus; another
# sar_cal source may be given in place of rtl/sar_cal.sv
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sar_reset}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)
logic=${1:-rtl/sar_cal.sv}

cd "$root" || exit 1
iverilog -g2012 -s sar_reset -o "$out/sar_reset.vvp" tests/sar_reset.sv rtl/errand_logic.sv \
    rtl/stim_seq.sv "$logic" || exit 1
vvp -n "$out/sar_reset.vvp" > "$out/sar_reset.log" 2>&1
status=$?
cat "$out/sar_reset.log"

# The test ran only if it printed its count
if [ $status -ne 0 ] || ! grep -Eq '^unknown_outputs = [0-9]+$' "$out/sar_reset.log"; then
    echo "error: sar_reset did not finish (vvp exit $status)"
    exit 1
fi
