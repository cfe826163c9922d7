#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
bin=build/wake/baize_ctrl_wake.vvp
mkdir -p build
# the flow's lock, because the flow bench may be making the same netlist
if ! flock build/.flow.lock make -s "$bin" >&2; then
  echo "logic_wake: build failed" >&2
  exit 1
fi
log=$(timeout 300 vvp -n "$bin" 2>&1)
rc=$?
printf '%s\n' "$log" | grep '^seed ' | head -20 >&2
if [ $rc -ne 0 ] || ! printf '%s\n' "$log" | grep -qx 'wake tb finished'; then
  echo "logic_wake: $bin did not finish (exit $rc)" >&2
  printf '%s\n' "$log" | tail -5 >&2
  exit 1
fi
seeds=$(printf '%s\n' "$log" | sed -n 's/^seeds = \([0-9][0-9]*\)$/\1/p')
bad=$(printf '%s\n' "$log" | sed -n 's/^bad_seeds = \([0-9][0-9]*\)$/\1/p')
if [ "$(printf '%s\n' "$seeds" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$bad" | grep -c .)" -ne 1 ]; then
  echo "logic_wake: $bin printed no single seed and bad-seed count" >&2
  exit 1
fi
if [ "$seeds" -eq 0 ]; then
  echo "logic_wake: no seed ran" >&2
  exit 1
fi
echo "seeds = $seeds"
echo "bad_seeds = $bad"
