#!/usr/bin/env bash
# Runs the pattern at tt on a copy of the project with two predecoder outputs exchanged.
# The copy must show bit errors; the script exits non-zero when it does not, or when the run fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

rsync -a --exclude build --exclude .git "$root/" "$work/"
cd "$work"
patch -p1 < tests/faults/predecoder_swap.patch
make netlist
signoff sim signoff/wisrep.toml pattern --corner tt | tee run.txt

errors=$(sed -n 's/.*bit_errors=\([0-9][0-9]*\).*/\1/p' run.txt | head -1)
if [ -z "$errors" ]; then
  echo "no bit_errors figure in the run"
  exit 1
fi
if [ "$errors" -eq 0 ]; then
  echo "predecoder swap not seen: bit_errors = 0"
  exit 1
fi
echo "predecoder swap seen: bit_errors = $errors"
