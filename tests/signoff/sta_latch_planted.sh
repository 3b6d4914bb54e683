#!/bin/sh
# Usage: tests/signoff/sta_latch_planted.sh LIB OUTDIR
# Both sides of each gate of tests/signoff/sta_latch.sh (sta/latch_borrow.tcl), on LIB:
#   control        the script's default period (340 ps), LIB as written: must pass
#   borrow-inside  period 2 x A - 0.02 ps, A = the control's arrival at l2/D (l2 opens at T/2):
#                  l2 borrows 0.010 ps: must pass
#   borrow-past    period 2 x A + 0.02 ps: l2 opens 0.010 ps after the data, borrows nothing:
#                  must fail with "l2 (DLLx1_ASAP7_75t_R) borrows no time"
#   slack-inside   period Z + 0.01 ps, Z the period at which r2's slack is 0 (found by P <- P - slack from
#                  the control's period, at most 6 steps): slack +0.010: must pass
#   slack-past     period Z - 0.01 ps: slack -0.010 ps: must fail with "VIOLATED"
#   no-latch-group LIB with DHLx1's and DLLx1's latch group removed: must fail (OpenSTA warns
#                  that Q's function "IQ" names an unknown port)
#   no-setup       LIB without DHLx1's setup_falling arc: must fail with
#                  "l1/D has no latch setup check"
#   no-hold        LIB without DHLx1's hold_falling arc: must fail with "l1/D has no hold check"
#   no-mpw         LIB without DLLx1's min_pulse_width arc: must fail with
#                  "l2/CLK: no min_pulse_width check (low)"
#   warning        LIB with DHLx1's hold_falling related_pin "CLKX": OpenSTA warns, must fail
#                  with the Warning line (the clean control is the inside case)
# Each plant is checked to have applied (lib_plant.awk exits 1 when no group matched).
set -u
[ $# -eq 2 ] || { echo "usage: $0 LIB OUTDIR" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
lib=$1; out=$2
[ -f "$lib" ] || { echo "FAIL: Liberty '$lib' not found" >&2; exit 1; }
rm -rf "$out" && mkdir -p "$out" || exit 1
fails=0

# run NAME LIB PERIOD pass|fail [PATTERN]
run() {
  "$here/sta_latch.sh" "$2" "$out/$1" "$3" > "$out/$1.log" 2>&1
  rc=$?
  if [ -n "$3" ]; then at="period $3 ps"; else at="default period"; fi
  if [ "$4" = pass ]; then
    if [ $rc -eq 0 ]; then echo "pass $1 ($at): $(grep -m1 '^latch inst=l2' "$out/$1.log")"
    else echo "FAIL $1: must pass, wrapper exit $rc (log $out/$1.log)"; grep FAIL "$out/$1.log"; fails=$((fails + 1)); fi
  else
    if [ $rc -ne 0 ] && grep -q -- "$5" "$out/$1.log"; then echo "caught $1 ($at): $(grep -m1 -- "$5" "$out/$1.log")"
    else echo "MISSED $1: wrapper exit $rc, no line matching '$5' (log $out/$1.log)"; fails=$((fails + 1)); fi
  fi
}
plant() { # plant NAME CELL GROUP [awk -v assignments...]
  name=$1 cell=$2 group=$3; shift 3
  awk -v cell="$cell" -v group="$group" "$@" -f "$here/lib_plant.awk" "$lib" > "$out/$name.lib" 2> "$out/$name.plant" \
    || { echo "FAIL: plant $name did not apply: $(cat "$out/$name.plant")"; exit 1; }
}

run control "$lib" "" pass
[ $fails -eq 0 ] || { echo "FAIL: sta_latch_planted: the control fails, so no plant can be judged"; exit 1; }
txt=$out/control/latch_borrow.txt
a=$(sed -n 's/^latch inst=l2 .* arrival_ps=\([-0-9.]*\) .*/\1/p' "$txt")
s=$(sed -n 's/^flop inst=r2 .* slack_ps=\([-0-9.]*\)$/\1/p' "$txt")
per=$(sed -n 's/^# .* period \([-0-9.]*\) ps$/\1/p' "$txt")
[ -n "$a" ] && [ -n "$s" ] && [ -n "$per" ] || { echo "FAIL: no period, l2 arrival or r2 slack in $txt"; exit 1; }
p() { awk "BEGIN { printf \"%.4f\", $1 }"; }
run borrow-inside "$lib" "$(p "2 * $a - 0.02")" pass
run borrow-past "$lib" "$(p "2 * $a + 0.02")" fail 'l2 (DLLx1_ASAP7_75t_R) borrows no time'
# The period at which r2's slack is 0: P - S moves l2's opening edge, and with it the path r2's
# arrival comes by (measured on the written library: 237.07 ps at 340 ps, 234.15 at 246.13), so
# P <- P - slack is repeated (at most 6 times, by count) until the slack is within 0.001 ps.
pz=$per; sz=$s; n=0
while awk "BEGIN { exit !(($sz > 0.001) || ($sz < -0.001)) }"; do
  n=$((n + 1)); [ $n -le 6 ] || { echo "FAIL: r2's zero-slack period not found in 6 steps (slack $sz ps at $pz ps)"; exit 1; }
  pz=$(p "$pz - $sz")
  "$here/sta_latch.sh" "$lib" "$out/zero-$n" "$pz" > "$out/zero-$n.log" 2>&1
  sz=$(sed -n 's/^flop inst=r2 .* slack_ps=\([-0-9.]*\)$/\1/p' "$out/zero-$n/latch_borrow.txt")
  [ -n "$sz" ] || { echo "FAIL: no r2 slack at period $pz ps (log $out/zero-$n.log)"; exit 1; }
done
echo "r2's zero-slack period: $pz ps (slack $sz ps, $n step(s))"
run slack-inside "$lib" "$(p "$pz - $sz + 0.01")" pass
run slack-past "$lib" "$(p "$pz - $sz - 0.01")" fail "slack '-0.010' ps VIOLATED"

latch='^[ \t]*latch[ \t]*\('; timing='^[ \t]*timing[ \t]*\('
plant no-latch-group-1 DHLx1_ASAP7_75t_R "$latch"
lib0=$lib; lib=$out/no-latch-group-1.lib
plant no-latch-group DLLx1_ASAP7_75t_R "$latch"
lib=$lib0
run no-latch-group "$out/no-latch-group.lib" "" fail 'unknown port IQ'
plant no-setup DHLx1_ASAP7_75t_R "$timing" -v has='timing_type : setup_falling;'
run no-setup "$out/no-setup.lib" "" fail 'l1/D has no latch setup check'
plant no-hold DHLx1_ASAP7_75t_R "$timing" -v has='timing_type : hold_falling;'
run no-hold "$out/no-hold.lib" "" fail 'l1/D has no hold check'
plant no-mpw DLLx1_ASAP7_75t_R "$timing" -v has='timing_type : min_pulse_width;'
run no-mpw "$out/no-mpw.lib" "" fail 'l2/CLK: no min_pulse_width check (low)'
plant warning DHLx1_ASAP7_75t_R "$timing" -v has='timing_type : hold_falling;' -v from='related_pin : "CLK"' -v to='related_pin : "CLKX"'
run warning "$out/warning.lib" "" fail '^Warning'

[ $fails -eq 0 ] || { echo "FAIL: sta_latch_planted: $fails case(s) wrong"; exit 1; }
echo "PASS: sta_latch_planted (inside cases pass, every plant caught)"
