#!/usr/bin/env bash
# The CI deck measures codes 0 and 4 alone, so the sweep runs on a copy with the loop widened.
set -euo pipefail
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/replica_codes/$corner"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

rsync -a --exclude build --exclude .git "$root/" "$work/"
cd "$work"
grep -q '^foreach c 0 4$' benches/replica.sp || { echo "benches/replica.sp has no loop over codes 0 and 4"; exit 1; }
sed -i 's/^foreach c 0 4$/foreach c 0 1 2 3 4 5 6 7/' benches/replica.sp
make netlist build/layout/sense_amp.gds build/layout/replica_column.gds > /dev/null

rm -rf "$out"
mkdir -p "$(dirname "$out")"
signoff sim signoff/wisrep.toml replica --corner "$corner" --out "$out" | tee "$out.txt"
