#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
bins="build/logic/baize_ctrl_tb.vvp build/logic/baize_ctrl_gl_tb.vvp"
mkdir -p build/logic
# one make at a time, because signoff may start the logic benches together
if ! flock build/logic/.make.lock make -s $bins >&2; then
  echo "logic_tb: build failed" >&2
  exit 1
fi
total_fail=0
min_checked=
for bin in $bins; do
  log=$(timeout 300 vvp -n "$bin" 2>&1)
  rc=$?
  printf '%s\n' "$log" | grep -E '^FAIL' | head -20 >&2
  if [ $rc -ne 0 ] || ! printf '%s\n' "$log" | grep -qx 'tb finished'; then
    echo "logic_tb: $bin did not finish (exit $rc)" >&2
    printf '%s\n' "$log" | tail -5 >&2
    exit 1
  fi
  f=$(printf '%s\n' "$log" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
  c=$(printf '%s\n' "$log" | sed -n 's/^checked = \([0-9][0-9]*\)$/\1/p')
  if [ "$(printf '%s\n' "$f" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$c" | grep -c .)" -ne 1 ]; then
    echo "logic_tb: $bin printed no single failures and checked count" >&2
    exit 1
  fi
  echo "logic_tb: $bin: failures $f, checked $c" >&2
  total_fail=$((total_fail + f))
  if [ -z "$min_checked" ] || [ "$c" -lt "$min_checked" ]; then min_checked=$c; fi
done
echo "failures = $total_fail"
echo "checked = $min_checked"
