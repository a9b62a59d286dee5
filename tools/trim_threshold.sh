#!/usr/bin/env bash
# cases as corner:size, all four by default
set -euo pipefail

# shift on the gate of MNL in volts, halfway between the thresholds of codes 2 and 3 or above that of code 7
# (doc/trim.rst), set again whenever the sense amplifier, the replica or the control changes
MID_SHIFT_SS=0.169
MID_SHIFT_FF=0.255
BEYOND_SHIFT_SS=0.3
BEYOND_SHIFT_FF=0.4

root=$(cd "$(dirname "$0")/.." && pwd)
patch_file=tests/faults/trim_threshold_latch.patch
record="$root/build/trim_threshold"
mkdir -p "$record"

# text between a .subckt line and its .ends, without the .subckt line
body() {
  awk -v start="^[.*]*subckt $2 " -v stop="^[.*]*ends( $2)?$" '$0 ~ start {on = 1; next} $0 ~ stop {on = 0} on' "$1"
}

# the patch holds copies of column and sense_amp, which must still match the design
check_copies() {
  local planted current
  planted=$(body spice/column.spice sense_amp_shifted | grep -v '^vshift ' | sed 's/^XMNL SA SAB_SHIFTED /XMNL SA SAB /')
  current=$(body build/netlist/sense_amp.spice sense_amp | grep '^[X+]')
  if [ "$planted" != "$current" ]; then
    echo "the copy of sense_amp in $patch_file no longer matches xschem/sense_amp.sch; refresh the patch"
    return 1
  fi
  planted=$(body spice/column.spice column_shifted | sed 's/ sense_amp_shifted$/ sense_amp/')
  current=$(body spice/column.spice column)
  if [ "$planted" != "$current" ]; then
    echo "the copy of column in $patch_file no longer matches spice/column.spice; refresh the patch"
    return 1
  fi
}

run_case() {
  local corner=$1 size=$2 shift_name shift work log kept rejected
  shift_name="${size^^}_SHIFT_${corner^^}"
  shift=${!shift_name:-}
  if [ -z "$shift" ]; then
    echo "no shift set for case $corner:$size"
    return 1
  fi
  work=$(mktemp -d)
  trap "rm -rf '$work'" EXIT

  rsync -a --exclude build --exclude .git "$root/" "$work/"
  cd "$work"
  patch -p1 < "$patch_file"
  sed -i "s/^\.param latch_shift=.*/.param latch_shift=$shift/" spice/column.spice
  grep -qx "\.param latch_shift=$shift" spice/column.spice
  make netlist build/layout/sense_amp.gds build/layout/replica_column.gds
  check_copies

  # signoff sim exits non-zero when a row fails, which a rejection does
  nice -n 10 signoff sim signoff/wisrep.toml trim --corner "$corner" > run.txt 2>&1 || true
  log=build/signoff/wisrep.sim.trim/spec/trim/$corner/command.log
  touch "$log"
  cat run.txt "$log" | tee "$record/$corner-$size.txt"

  kept=$(sed -n 's/^kept_code = \([0-9]\)$/\1/p' "$log" | head -1)
  rejected=$(grep -o 'part rejected at .*' "$log" | head -1 || true)
  if [ -n "$kept" ]; then
    echo "case $corner:$size, shift $shift V: kept code $kept"
    if [ "$size" = mid ] && [ "$kept" -eq 4 ]; then return 0; fi
  elif [ -n "$rejected" ]; then
    echo "case $corner:$size, shift $shift V: $rejected"
    if [ "$size" = beyond ]; then return 0; fi
  else
    echo "case $corner:$size, shift $shift V: the run gave neither a kept code nor a rejection"
  fi
  return 1
}

# each case runs in its own shell, so that set -e stops it at the first failing step
if [ "${1:-}" = --case ]; then
  run_case "$2" "$3"
  exit
fi

cases=("$@")
[ ${#cases[@]} -gt 0 ] || cases=(ss:mid ss:beyond ff:mid ff:beyond)
status=0
summary=()
for case in "${cases[@]}"; do
  if "$0" --case "${case%%:*}" "${case##*:}"; then
    summary+=("$case as planned")
  else
    summary+=("$case NOT as planned")
    status=1
  fi
done
printf '%s\n' "${summary[@]}" | tee "$record/summary.txt"
exit $status
