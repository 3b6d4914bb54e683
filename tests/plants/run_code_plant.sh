#!/usr/bin/env bash
# A code plant of tests/plants/plants.list (kind patch) whose catcher is playback, unit or
# accuracy: builds the planted copy (tests/signoff/planted_build.py applies
# tests/plants/<name>.patch to a copy of the source and rebuilds a copy of the build tree), runs
# the catcher with the planted binary, judges the catch by its values, and writes
# $MURAL_RUN/faults/<name>.tsv in the list's format (verdict "caught" only when caught).
# A patch that does not apply, a copy that does not build, a catcher that does not run or gives
# no value: NOT CAUGHT, and this script exits non-zero.
#   run_code_plant.sh NAME WORK_DIR MURAL_RUN
# Env: MURAL_BUILD (the build tree to copy), JOBS (2), MURAL_M1_POINTS (playback points, 1000).
# The row's worst_err_pct is the worst value's error in %, worst_err_abs its absolute error, in
# A (playback: |I_model - I_bsim| at the worst point), mV (unit: the recomputed Table V row
# against the printed one) or ps (accuracy: |fast - reference|).
#   playback  planted `mural device` and `mural playback --corner TT` (the fits of MURAL_RUN
#             copied into WORK_DIR/run): Table V of Rossi et al. recomputed outside its tolerance,
#             and playback points outside 5 % (the m1-playback bound) -- both are required.
#   unit      the planted mural_tests, filtered to the test named in the row's `what`: it must
#             fail, and its message must give n, the recomputed mV and an error outside tolerance.
#   accuracy  planted `mural accuracy --cell CELL --points 8`: exit 1 with values outside
#             max(0.1 ps, 0.2 %), read from its accuracy.tsv.
set -uo pipefail
[ $# -eq 3 ] || { echo "usage: run_code_plant.sh NAME WORK_DIR MURAL_RUN" >&2; exit 2; }
name=$1 work=$2 run=$3
src=$(cd "$(dirname "$0")/../.." && pwd)
list=$src/tests/plants/plants.list
patch=$src/tests/plants/$name.patch
row=$(awk -F'\t' -v n="$name" '!/^#/ && $1 == n' "$list")
[ -n "$row" ] || { echo "plant $name: no row in $list"; exit 1; }
IFS=$'\t' read -r _ kind cell scen catcher what <<<"$row"
mkdir -p "$run/faults"
out=$run/faults/$name.tsv
rm -f "$out"

# result POINTS OUTSIDE WORST_PCT WORST_ABS VERDICT: writes the row, exits 0 only when caught.
result() {
  printf 'fault\tcell\tscenario\tmechanism\tpoints\toutside\tworst_err_pct\tworst_err_abs\tverdict\n%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' \
    "$name" "$cell" "$scen" "$catcher" "$1" "$2" "$3" "$4" "$5" > "$out"
  echo "plant $name ($what): $catcher, $2 of $1 value(s) outside, worst $3 % ($4): $5 -> $out"
  [ "$5" = caught ] && exit 0
  exit 1
}
miss() { echo "plant $name: $*"; result 0 0 nan nan "NOT CAUGHT"; }

[ "$kind" = patch ] || miss "kind $kind is not a code plant"
rm -rf "$work" && mkdir -p "$work" || miss "cannot make $work"
targets=mural
[ "$catcher" = unit ] && targets=mural_tests
bins=$(/usr/bin/python3 "$src/tests/signoff/planted_build.py" "$patch" "$work" $targets) ||
  miss "the planted copy was not built (patch $patch)"
bin=$(echo "$bins" | tail -1)
[ -x "$bin" ] || miss "no planted binary ($bins)"
echo "planted binary: $bin"

case $catcher in
playback)
  prun=$work/run
  mkdir -p "$prun/device" && cp "$run/device/fit_TT.tsv" "$prun/device/" || miss "no fits $run/device/fit_TT.tsv"
  "$bin" device --run "$prun" --cache "$run/cache" > "$work/device.log" 2>&1 || { cat "$work/device.log"; miss "planted mural device failed (an error is no catch)"; }
  "$bin" playback --run "$prun" --cache "$run/cache" --corner TT --points "${MURAL_M1_POINTS:-1000}" > "$work/playback.log" 2>&1 ||
    { cat "$work/playback.log"; miss "planted mural playback failed (an error is no catch)"; }
  tail -n +1 "$prun/device/table_v.tsv"
  # Table V: its relative error against its tolerance. Playback: err = I_model / I_bsim - 1 per
  # point against 5 %; worst_err_abs is |I_model - I_bsim| (A) at the worst point.
  read -r tv_v tv_tol < <(awk -F'\t' 'NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; next }
      NR == 2 { print $c["value"], $c["tolerance"] }' "$prun/device/table_v.tsv")
  read -r pn pout pworst pabs < <(awk -F'\t' 'NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; next }
      { e = $c["err"]; if (e != e + 0) { bad++; next } n++; a = e < 0 ? -e : e; if (a > 0.05) o++
        if (a > w) { w = a; d = $c["id_model"] - $c["id_bsim"]; wa = d < 0 ? -d : d } }
      END { if (bad || !n) print 0, 0, "nan", "nan"; else printf "%d %d %.6g %.6g\n", n, o, 100 * w, wa }' \
      "$prun/device/playback_TT.tsv")
  [ -n "${tv_v:-}" ] && [ -n "${pn:-}" ] || miss "no Table V value or no playback points"
  echo "Table V 100 h recomputed: relative error $tv_v against tolerance $tv_tol"
  echo "playback TT: $pout of $pn points outside 5 %, worst $pworst %, |I_model - I_bsim| there $pabs A"
  tv_out=$(awk -v v="$tv_v" -v t="$tv_tol" 'BEGIN { a = v < 0 ? -v : v; print (a > t) ? 1 : 0 }')
  worst=$(awk -v p="$pworst" -v v="$tv_v" 'BEGIN { a = 100 * (v < 0 ? -v : v); print (a > p) ? a : p }')
  verdict="NOT CAUGHT"
  [ "$tv_out" = 1 ] && [ "$pn" -gt 0 ] && [ "$pout" -gt 0 ] && verdict=caught
  result $((pn + 1)) $((pout + tv_out)) "$worst" "$pabs" "$verdict"
  ;;
unit)
  filter=$(echo "$what" | sed -n 's/.*(\([A-Za-z0-9_.*]*\)).*/\1/p')
  [ -n "$filter" ] || miss "the row's what names no test in parentheses: $what"
  log=$("$bin" --gtest_filter="$filter" 2>&1)
  rc=$?
  echo "$log"
  echo "$log" | grep -q "^\[  FAILED  \] $filter" || miss "$filter did not fail (exit $rc)"
  # "n = 0.25: Table V 100 h recomputed 83.5796 mV against 70 mV, +19.3994 % (tolerance 3 %)"
  read -r n mv ref pct tol < <(echo "$log" | sed -n \
    's/.*n = \([0-9.e+-]*\): Table V 100 h recomputed \([0-9.e+-]*\) mV against \([0-9.]*\) mV, \([-+0-9.e]*\) % (tolerance \([0-9.]*\) %).*/\1 \2 \3 \4 \5/p' | head -1)
  [ -n "${pct:-}" ] || miss "$filter failed without its value (n, recomputed mV, error): a crash or another failure is no catch"
  echo "n = $n: Table V 100 h $mv mV against $ref mV, $pct % (tolerance $tol %)"
  out1=$(awk -v p="$pct" -v t="$tol" 'BEGIN { a = p < 0 ? -p : p; print (a > t) ? 1 : 0 }')
  abs=$(awk -v m="$mv" -v r="$ref" 'BEGIN { printf "%.6g\n", m - r }')
  pct=$(awk -v p="$pct" 'BEGIN { printf "%.6g\n", p }')
  [ "$out1" = 1 ] && result 1 1 "$pct" "$abs" caught
  result 1 0 "$pct" "$abs" "NOT CAUGHT"
  ;;
accuracy)
  [ "$cell" != - ] || miss "accuracy needs a cell"
  prun=$work/run
  "$bin" accuracy --run "$prun" --cache "$run/cache" --cell "$cell" --points 8 > "$work/accuracy.log" 2>&1
  rc=$?
  cat "$work/accuracy.log"
  tsv=$prun/accuracy/$cell/accuracy.tsv
  [ -s "$tsv" ] || miss "planted mural accuracy wrote no table (exit $rc)"
  read -r pn pout pworst pabs < <(awk -F'\t' 'NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; next }
      { n++; if ($c["within"] == "NO") o++; a = $c["err_pct"]; a = a < 0 ? -a : a; b = $c["err_ps"]; b = b < 0 ? -b : b
        if ($c["within"] == "NO" && b / $c["bound_ps"] > wr) { wr = b / $c["bound_ps"]; w = a; wa = b } }
      END { printf "%d %d %s %s\n", n, o, (o ? sprintf("%.6g", w) : "nan"), (o ? sprintf("%.6g", wa) : "nan") }' "$tsv")
  echo "accuracy $cell: $pout of $pn values outside max(0.1 ps, 0.2 %), worst $pworst % ($pabs)"
  verdict="NOT CAUGHT"
  [ $rc -eq 1 ] && [ "$pout" -gt 0 ] && verdict=caught
  result "$pn" "$pout" "$pworst" "$pabs" "$verdict"
  ;;
*)
  miss "catcher $catcher is not run by this script"
  ;;
esac
