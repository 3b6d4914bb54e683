#!/bin/sh
# Usage: tests/signoff/stress.sh MURAL WORKDIR CACHE
# Sign-off of mural stress (src/stress; issue 14, item 2) at the home corner, in run folders of
# its own under WORKDIR (CACHE: the chain's ngspice cache, for the device threshold's sweep):
#  1. DFFHQNx1_ASAP7_75t_R, default seed: the report reads back (header, every pMOS a row); a
#     pMOS of class clock and one of class data differ by more than 0.05; every clock-class pMOS
#     with a channel terminal on the VDD rail sits at 0.5 +- 0.1 (its gate is low half the time
#     and its source is the rail). A clock-class pMOS off the rail (in a stack or a transmission
#     gate) is stressed only while its upper node is also high, about half of that: listed, not
#     bounded to 0.5.
#  2. NAND2xp33_ASAP7_75t_R with --hold B=1: the pMOS gated by B is static with fraction 0 and
#     never stressed; the pMOS gated by A sits at 0.5 +- 0.1. Run twice: identical reports (the
#     seed reproduces the workload); another seed gives another deck.
#  3. A cycle limit below the first run's count fails naming the cell and the corner.
set -u
[ $# -eq 3 ] || { echo "usage: $0 MURAL WORKDIR CACHE" >&2; exit 2; }
mural=$1; work=$2; cache=$3
fail() { echo "FAIL: $*" >&2; exit 1; }
rm -rf "$work"; mkdir -p "$work" || exit 1
corner=$("$mural" list --what corners | head -1)
[ -n "$corner" ] || fail "no corner row"

# mural stress refuses a cell without its logic report (issue 26): each run folder gets the
# cell's, by mural logic (one short ngspice run).
logic() { "$mural" logic --run "$1" --cache "$cache" --cell "$2" --corner "$corner" >/dev/null || fail "mural logic $2 in $1"; }
dff=DFFHQNx1_ASAP7_75t_R
logic "$work/dff" $dff
"$mural" stress --run "$work/dff" --cache "$cache" --cell $dff --corner "$corner" || fail "mural stress $dff $corner"
tsv=$work/dff/stress/${dff}_$corner.tsv
for f in "$tsv" "$work/dff/stress/${dff}_$corner.md" "$work/dff/stress/${dff}_$corner.sp"; do
  [ -s "$f" ] || fail "missing $f"
done
grep -qx "# seed=20261216" "$tsv" || fail "$tsv: not the default seed 20261216"
# Rows after the column line: device model gate_net class toggles_per_cycle fraction ever drain source.
awk -F'\t' '
  /^#/ { next }
  $1 == "device" { cols = 1; next }
  cols { n++; cls[n] = $4; fr[n] = $6; dev[n] = $1; rail[n] = ($8 == "VDD" || $9 == "VDD")
         printf "  %s gate %s %s %.4f%s\n", $1, $3, $4, $6, rail[n] ? " (on the rail)" : "" }
  END {
    if (n < 2) { print "FAIL: fewer than two pMOS rows"; exit 1 }
    best = 0
    for (i = 1; i <= n; i++) for (j = 1; j <= n; j++)
      if (cls[i] == "clock" && cls[j] == "data") {
        d = fr[i] - fr[j]; if (d < 0) d = -d
        if (d > best) { best = d; bi = dev[i]; bj = dev[j] }
      }
    if (best <= 0.05) { printf "FAIL: no clock-class and data-class pMOS differ by more than 0.05 (largest %.4f)\n", best; exit 1 }
    printf "clock %s against data %s: fractions differ by %.4f > 0.05\n", bi, bj, best
    k = 0
    for (i = 1; i <= n; i++) if (cls[i] == "clock" && rail[i]) {
      k++
      if (fr[i] < 0.4 || fr[i] > 0.6) { printf "FAIL: clock-class %s on the rail at %.4f, not 0.5 +- 0.1\n", dev[i], fr[i]; exit 1 }
    }
    if (k == 0) { print "FAIL: no clock-class pMOS on the rail"; exit 1 }
    printf "%d clock-class pMOS on the rail, each within 0.5 +- 0.1\n", k
  }' "$tsv" || fail "$tsv"

nand=NAND2xp33_ASAP7_75t_R
for r in hold hold2; do
  logic "$work/$r" $nand
  "$mural" stress --run "$work/$r" --cache "$cache" --cell $nand --corner "$corner" --hold B=1 || fail "mural stress $nand --hold B=1"
done
h=$work/hold/stress/${nand}_$corner.tsv
cmp -s "$h" "$work/hold2/stress/${nand}_$corner.tsv" || fail "two runs of the same seed differ ($h)"
grep -qx "# hold=B=1" "$h" || fail "$h: no hold=B=1 header"
awk -F'\t' '
  /^#/ { next }
  $1 == "device" { cols = 1; next }
  cols && $3 == "B" { b++; if ($4 != "static" || $6 != 0 || $7 != 0) { printf "FAIL: %s gated by held B: class %s, fraction %s, ever %s (want static, 0, 0)\n", $1, $4, $6, $7; exit 1 }
                      printf "  %s gate B (held at 1): static, fraction 0\n", $1 }
  cols && $3 == "A" { a++; if ($6 < 0.4 || $6 > 0.6) { printf "FAIL: %s gated by A at %s, not 0.5 +- 0.1\n", $1, $6; exit 1 }
                      printf "  %s gate A: %s, fraction %s\n", $1, $4, $6 }
  END { if (a < 1 || b < 1) { print "FAIL: no pMOS gated by A or by B"; exit 1 } }' "$h" || fail "$h"
logic "$work/seed" $nand
"$mural" stress --run "$work/seed" --cache "$cache" --cell $nand --corner "$corner" --seed 7 || fail "mural stress --seed 7"
cmp -s "$work/seed/stress/${nand}_$corner.sp" "$work/hold/stress/${nand}_$corner.sp" && fail "seed 7 gave the same deck"
grep -qx "# seed=7" "$work/seed/stress/${nand}_$corner.tsv" || fail "seed 7 not in its report"

logic "$work/limit" $dff
out=$("$mural" stress --run "$work/limit" --cache "$cache" --cell $dff --corner "$corner" --max-cycles 16 2>&1); rc=$?
echo "$out"
[ $rc -ne 0 ] && echo "$out" | grep -q "cell $dff corner $corner stress: .*did not settle" || fail "the cycle limit did not fail naming cell and corner"
echo "stress sign-off: ok"
