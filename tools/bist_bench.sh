#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
rtl=${BIST_RTL:-$root/rtl/wisrep_bist.sv}
out=${SIGNOFF_DIR:-$root/build/bist}
mkdir -p "$out"
rm -f "$out/wisrep_bist_tb.vvp" "$out/bist.log"

for tool in "$iverilog" "$vvp"; do
  command -v "$tool" > /dev/null || { echo "bist: $tool not found" >&2; exit 1; }
done

"$iverilog" -g2012 -s wisrep_bist_tb -o "$out/wisrep_bist_tb.vvp" \
  "$rtl" "$root/benches/bist/memory_model.sv" "$root/benches/bist/wisrep_bist_tb.sv" \
  || { echo "bist: compilation failed" >&2; exit 1; }

# the testbench stops itself by cycle count, and this limit only catches a loop that holds simulated time
timeout 300 "$vvp" -n "$out/wisrep_bist_tb.vvp" ${BIST_CYCLE_LIMIT:+"+cycle_limit=$BIST_CYCLE_LIMIT"} > "$out/bist.log" 2>&1
status=$?
cat "$out/bist.log"
[ "$status" -eq 0 ] || { echo "bist: vvp exited with status $status" >&2; exit 1; }

for figure in failures unknown_outputs; do
  count=$(grep -cE "^$figure = [0-9]+$" "$out/bist.log")
  [ "$count" -eq 1 ] || { echo "bist: $figure printed $count times, not once" >&2; exit 1; }
done
