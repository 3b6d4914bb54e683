#!/bin/sh
# Usage: tests/signoff/sta_latch.sh LIB OUTDIR [PERIOD_PS]
# OpenSTA times tests/cases/latch_path.v (r1 DFFHQNx1 -> l1 DHLx1 -> l2 DLLx1 -> r2 DFFHQNx1)
# from LIB with sta/latch_borrow.tcl (PERIOD_PS, default the script's 340 ps) and fails unless:
#   - sta exits 0 and its log has no Warning/Error line,
#   - the script's own verdict is PASS (borrowing at l1 and l2, every max path met, hold and
#     min_pulse_width checks on both latches, clean log; see sta/latch_borrow.tcl),
#   - and, read again here from the reports: the path ending at each latch has a positive
#     "time borrowed from endpoint", the path through each latch's D -> Q (latch_through_<l>.rpt)
#     starts at that latch with a positive "time given to startpoint", so both latches are on
#     the reported paths.
# Writes OUTDIR/{latch_path.sdc,latch_*.rpt,latch_borrow.txt,latch_borrow.log,sta_latch.log}.
# Env: STA (default sta), MURAL_CLOCK_SLEW_PS, MURAL_WIRE_FF (passed on to the script).
set -u
[ $# -ge 2 ] && [ $# -le 3 ] || { echo "usage: $0 LIB OUTDIR [PERIOD_PS]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
lib=$1; out=$2; period=${3:-}
[ -f "$lib" ] || { echo "FAIL: Liberty '$lib' not found" >&2; exit 1; }
mkdir -p "$out" || exit 1
log=$out/sta_latch.log
fail() { echo "FAIL: sta_latch: $*" >&2; exit 1; }

cat > "$out/run_latch.tcl" <<TCL
set ::lib {$lib}
set ::outdir {$out}
$([ -n "$period" ] && echo "set ::period_ps $period")
source {$root/sta/latch_borrow.tcl}
TCL
${STA:-sta} -no_init -no_splash -exit "$out/run_latch.tcl" > "$log" 2>&1
rc=$?
grep '^latch_borrow.tcl: period\|^latch \|^flop ' "$log"
grep '^FAIL' "$log" >&2
nwarn=$(grep -c '^Warning' "$log"); nerr=$(grep -c '^Error' "$log")
if [ "$nwarn" -ne 0 ] || [ "$nerr" -ne 0 ]; then
  grep '^Warning\|^Error' "$log" >&2
  fail "$nwarn warnings, $nerr errors in $log (sta exit $rc)"
fi
[ $rc -eq 0 ] || fail "sta exit $rc (log: $log)"
grep -q '^PASS: latch_borrow' "$log" || fail "no PASS line from sta/latch_borrow.tcl (log: $log)"

# field NAME FILE START END: the value on the NAME line ("time borrowed from endpoint", "time
# given to startpoint") of the path block Startpoint START, Endpoint END in a report_checks file.
field() {
  awk -v name="$1" -v s="$3" -v e="$4" '
    /^Startpoint: /{ st = $2 } /^Endpoint: /{ en = $2 }
    st == s && en == e && index($0, name) { print $1; exit }' "$2"
}
for pair in "r1 l1 l2" "l1 l2 r2"; do
  set -- $pair; prev=$1; l=$2; next=$3
  b=$(field "time borrowed from endpoint" "$out/latch_max.rpt" "$prev" "$l")
  awk -v v="${b:-0}" 'BEGIN { exit !(v > 0) }' \
    || fail "$l: no positive 'time borrowed from endpoint' on the path $prev -> $l in $out/latch_max.rpt (got '${b:-none}')"
  g=$(field "time given to startpoint" "$out/latch_through_$l.rpt" "$l" "$next")
  awk -v v="${g:-0}" 'BEGIN { exit !(v > 0) }' \
    || fail "$l: no positive 'time given to startpoint' on the path $l -> $next in $out/latch_through_$l.rpt (got '${g:-none}')"
  grep -q "^ *[-0-9.]* *[-0-9.]* [v^] $l/Q " "$out/latch_through_$l.rpt" \
    || fail "$l: the path $l -> $next does not pass $l/Q ($out/latch_through_$l.rpt)"
  echo "ok: $l borrows $b ps (path $prev -> $l), gives $g ps to the path $l/D -> $l/Q -> $next"
done
echo "PASS: sta_latch $lib ($(sed -n 's/^latch_borrow.tcl: //p' "$log"))"
