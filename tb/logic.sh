#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

# COMPILE
if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/sar_cal_tb.vvp" \
        "$root/tb/sar_cal_tb.sv" "$root/rtl/sar_cal.sv" >"$out/compile.log" 2>&1; then
    cat "$out/compile.log"
    echo "logic bench: compilation failed, see $out/compile.log"
    exit 1
fi

# SIMULATE
status=0
(cd "$out" && vvp -n sar_cal_tb.vvp) >"$out/sim.log" 2>&1 || status=$?
grep -E '^(check failed|unknown output|sweep):' "$out/sim.log" | head -n 20 || true

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/sim.log" | tail -n 1)
reset_unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/sim.log" | tail -n 1)
if [ "$status" -ne 0 ] || [ -z "$failures" ] || [ -z "$reset_unknowns" ]; then
    tail -n 5 "$out/sim.log"
    echo "logic bench: the simulation did not finish (exit $status), see $out/sim.log"
    exit 1
fi

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
