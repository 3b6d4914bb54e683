#!/bin/sh
# Usage: tests/signoff/sdf_spef_planted.sh LIBDIR OUTDIR SPEF [SDC]
# The must-fail cases of tests/signoff/sdf_spef.sh: planted SPEFs made from the good SPEF,
# each of which the wrapper must reject with the failure named here.
#   cap-2ff-n1_2     net n1_2 (stage 1, on r1 -> r2) at 2 fF instead of the set_load value:
#                    the r1/CLK->r2/D arrival with SPEF differs from the one with set_load
#   missing-n2_2     net n2_2 (on the worst path r1 -> x2_1 -> x2_2 -> x2_4 -> r3) left out:
#                    the worst reg-to-reg arrival differs
#   unknown-net      one more *D_NET naming a net the design does not have: OpenSTA warns
# The good SPEF itself must pass (the control), so a failure is the plant's, not the setup's.
set -u
[ $# -ge 3 ] && [ $# -le 4 ] || { echo "usage: $0 LIBDIR OUTDIR SPEF [SDC]" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
libdir=$1; out=$2; spef=$3; sdc=${4:-$1/../sta/pipeline.sdc}
mkdir -p "$out" || exit 1
[ -s "$spef" ] || { echo "FAIL: SPEF $spef missing or empty" >&2; exit 1; }
fails=0

# plant NAME EXPECTED-PATTERN: run the wrapper on OUTDIR/NAME.spef, require failure + pattern
plant() {
  "$here/sdf_spef.sh" "$libdir" "$out/$1" "$out/$1.spef" "$sdc" > "$out/$1.log" 2>&1
  rc=$?
  if [ $rc -ne 0 ] && grep -q "$2" "$out/$1.log"; then
    echo "caught $1: $(grep -m1 "$2" "$out/$1.log")"
  else
    echo "MISSED $1: wrapper exit $rc, no line matching '$2' (log $out/$1.log)"; fails=$((fails + 1))
  fi
}

cp "$spef" "$out/control.spef"
if "$here/sdf_spef.sh" "$libdir" "$out/control" "$out/control.spef" "$sdc" > "$out/control.log" 2>&1; then
  echo "control: the good SPEF passes"
else
  echo "FAIL: control: the good SPEF fails (log $out/control.log)"; exit 1
fi

# n1_2: total and node capacitance 2 fF
awk '/^\*D_NET /{ net = $2 } net == "n1_2" && /^\*D_NET /{ $3 = 2 } net == "n1_2" && in_cap && NF == 3 { $3 = 2 }
     /^\*CAP/{ in_cap = 1; print; next } /^\*RES|^\*END/{ in_cap = 0 } { print }' "$spef" > "$out/cap-2ff-n1_2.spef"
grep -A8 '^\*D_NET n1_2 ' "$out/cap-2ff-n1_2.spef" | grep -q '^1 u1_2:Y 2$' || { echo "FAIL: could not plant 2 fF on n1_2"; exit 1; }
plant cap-2ff-n1_2 'r1/CLK->r2/D arrival with SPEF .* differ by more than'

# n2_2: its *D_NET ... *END block removed
awk '/^\*D_NET n2_2 /{ skip = 1 } !skip { print } skip && /^\*END/{ skip = 0 }' "$spef" > "$out/missing-n2_2.spef"
! grep -q '^\*D_NET n2_2 ' "$out/missing-n2_2.spef" || { echo "FAIL: could not remove n2_2"; exit 1; }
plant missing-n2_2 'worst reg-to-reg arrival with SPEF .* differ by more than'

# a net the design does not have
{ cat "$spef"; printf '\n*D_NET n9_9 1\n*CONN\n*I u1_1:Y O\n*CAP\n1 u1_1:Y 1\n*END\n'; } > "$out/unknown-net.spef"
plant unknown-net '^Warning'

[ $fails -eq 0 ] || { echo "FAIL: sdf_spef_planted: $fails plant(s) missed"; exit 1; }
echo "PASS: sdf_spef_planted (every plant caught)"
