#!/usr/bin/env bash
# Runs the pattern at tt on a copy of the project with two predecoder outputs exchanged.
# The copy must fail the pattern, by bit errors or by a read whose wordline never rises; the script
# exits non-zero when it does not, or when the run gives neither.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

rsync -a --exclude build --exclude .git "$root/" "$work/"
cd "$work"
patch -p1 < tests/faults/predecoder_swap.patch
make netlist build/layout/sense_amp.gds build/layout/replica_column.gds
# signoff sim exits non-zero when a row fails, which is the expected outcome here
signoff sim signoff/wisrep.toml pattern --corner tt > run.txt 2>&1 || true
cat run.txt

# the swap shows as bit errors, or as a read in which the addressed wordline never rises
errors=$(sed -n 's/.*bit_errors=\([0-9][0-9]*\).*/\1/p' run.txt | head -1)
wrong_row=$(grep -o 'in the read of word [0-9]* in cycle [0-9]* ([0-9.]* ns), wordline [0-9]* never rises' run.txt | head -1 || true)
if [ -n "$wrong_row" ]; then
  echo "predecoder swap seen: $wrong_row"
  exit 0
fi
if [ -z "$errors" ]; then
  echo "no bit_errors figure in the run"
  exit 1
fi
if [ "$errors" -eq 0 ]; then
  echo "predecoder swap not seen: bit_errors = 0"
  exit 1
fi
echo "predecoder swap seen: bit_errors = $errors"
