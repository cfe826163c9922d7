#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
bins="build/logic/baize_ctrl_reset.vvp build/logic/baize_ctrl_gl_reset.vvp"
mkdir -p build/logic
if ! flock build/logic/.make.lock make -s $bins >&2; then
  echo "logic_reset: build failed" >&2
  exit 1
fi
total=0
for bin in $bins; do
  log=$(timeout 120 vvp -n "$bin" 2>&1)
  rc=$?
  if [ $rc -ne 0 ] || ! printf '%s\n' "$log" | grep -qx 'reset tb finished'; then
    echo "logic_reset: $bin did not finish (exit $rc)" >&2
    printf '%s\n' "$log" | tail -5 >&2
    exit 1
  fi
  n=$(printf '%s\n' "$log" | sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p')
  if [ "$(printf '%s\n' "$n" | grep -c .)" -ne 1 ]; then
    echo "logic_reset: $bin printed no single count" >&2
    exit 1
  fi
  printf '%s\n' "$log" | grep '^unknown output bit' >&2
  echo "logic_reset: $bin: unknown outputs $n" >&2
  total=$((total + n))
done
echo "unknown_outputs = $total"
