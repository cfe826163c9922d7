#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1
work=build/logic/broken
rm -rf "$work"
mkdir -p "$work"
missed=0

# name | bench (tb, reset or build) | sed expression on rtl/baize_ctrl.sv
cases=(
  "keep_rule_flipped|tb|s/code_d = cmp ? (code_q \& ~bit_mask(bit_q)) : code_q;/code_d = !cmp ? (code_q \& ~bit_mask(bit_q)) : code_q;/"
  "no_half_unit|tb|s/half_q   <= (phase_d == DEC);/half_q   <= 1'b0;/"
  "half_in_calibration|tb|s/half_q   <= (phase_d == DEC);/half_q   <= conv_d;/"
  "strobe_a_cycle_early|tb|s/strobe_q <= conv_d \&\& (cnt_d == 5'd13);/strobe_q <= conv_d \&\& (cnt_d == 5'd12);/"
  "wake_count_23|tb|s/WAKE_CYCLES = 24;/WAKE_CYCLES = 23;/"
  "one_sync_flop|tb|s/else        sync_q <= {sync_q\[0\], 1'b1};/else        sync_q <= 2'b11;/"
  "stored_code_ignored|tb|s/if (cal_skip) code_d = trim_in;/if (cal_skip) code_d = '0;/"
  "stored_code_at_wake_end|tb|s/if (cnt_q == '0) begin/if (cnt_q == 5'(WAKE_CYCLES - 1)) begin/"
  "stored_code_follows_input|tb|s/if (cnt_q == '0) begin/if (1'b1) begin/"
  "stored_code_without_skip|tb|s/if (cal_skip) code_d = trim_in;/code_d = trim_in;/"
  "cal_skip_read_at_wake_end|tb|s/if (skip_q) begin/if (cal_skip) begin/"
  "dis_polarity|tb|s/assign dis    = ~dis_n_q;/assign dis    = dis_n_q;/"
  "bead_inverted|tb|s/bead_d = bead_q | (cmp ? esel_q : 8'b0);/bead_d = bead_q | (cmp ? 8'b0 : esel_q);/"
  "scan_read_live|tb|s/if (!scan_q || esel_q\[7\])/if (!scan || esel_q[7])/"
  "valid_after_electrode_6|tb|s/if (!scan_q || esel_q\[7\])/if (!scan_q || esel_q[6])/"
  "esel_kept_after_scan|tb|/            esel_d  = '0;/d"
  "esel_early|tb|s/  assign esel   = esel_q;/  assign esel   = esel_d;/"
  "bead_not_reset|reset|/bead_q   <= '0;/d"
  "esel_not_reset|reset|/esel_q   <= '0;/d"
  "code_not_reset|reset|/code_q   <= '0;/d"
  "syntax_error|build|s/endmodule/endmodul/"
)

for entry in "${cases[@]}"; do
  IFS='|' read -r name bench expr <<< "$entry"
  dir=$work/$name
  mkdir -p "$dir"
  cp -r Makefile mk rtl tests benches "$dir"/
  sed -i "$expr" "$dir/rtl/baize_ctrl.sv"
  if cmp -s rtl/baize_ctrl.sv "$dir/rtl/baize_ctrl.sv"; then
    echo "$name: the substitution did not apply"
    missed=$((missed + 1))
    continue
  fi
  case $bench in
    tb)
      out=$("$dir/benches/logic_tb.sh" 2> "$dir/stderr.log"); rc=$?
      n=$(printf '%s\n' "$out" | sed -n 's/^failures = //p')
      if [ $rc -eq 0 ] && [ -n "$n" ] && [ "$n" -gt 0 ]; then echo "$name: caught, failures = $n"
      else echo "$name: MISSED (exit $rc, failures = ${n:-none})"; missed=$((missed + 1)); fi ;;
    reset)
      out=$("$dir/benches/logic_reset.sh" 2> "$dir/stderr.log"); rc=$?
      n=$(printf '%s\n' "$out" | sed -n 's/^unknown_outputs = //p')
      if [ $rc -eq 0 ] && [ -n "$n" ] && [ "$n" -gt 0 ]; then echo "$name: caught, unknown_outputs = $n"
      else echo "$name: MISSED (exit $rc, unknown_outputs = ${n:-none})"; missed=$((missed + 1)); fi ;;
    build)
      out1=$("$dir/benches/logic_tb.sh" 2> "$dir/stderr.log"); rc1=$?
      out2=$("$dir/benches/logic_reset.sh" 2>> "$dir/stderr.log"); rc2=$?
      if [ $rc1 -ne 0 ] && [ $rc2 -ne 0 ] && [ -z "$out1$out2" ]; then echo "$name: caught, both benches exit non-zero with no figure"
      else echo "$name: MISSED (exits $rc1 $rc2, printed '$out1$out2')"; missed=$((missed + 1)); fi ;;
  esac
done
echo "broken_missed = $missed"
[ $missed -eq 0 ]
