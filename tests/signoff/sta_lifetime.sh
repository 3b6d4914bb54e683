#!/bin/sh
# Usage: tests/signoff/sta_lifetime.sh LIBDIR OUTDIR [CLOCK_SLEW_PS]
# Runs sta/lifetime.tcl on LIBDIR/mural_<home corner>_<scenario>.lib (rows of the catalogue, from
# `$MURAL list --what sta`; MURAL defaults to build/mural), writes
# OUTDIR/{pipeline.sdc,sta_<corner>.rpt,lifetime.txt,paths.txt,sta_lifetime.log}
# and fails if sta fails, its log has a Warning/Error line, or the outputs are malformed
# (corner, hold, pin and check_end lines of paths.txt, see sta/lifetime.tcl).
set -u
[ $# -ge 2 ] && [ $# -le 3 ] || { echo "usage: $0 LIBDIR OUTDIR [CLOCK_SLEW_PS]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
libdir=$1; out=$2; slew=${3:-20}
mkdir -p "$out" || exit 1
log=$out/sta_lifetime.log
fail() { echo "FAIL: $*" >&2; exit 1; }

mural=${MURAL:-$root/build/mural}
"$mural" list --what sta --sample "${MURAL_SAMPLE:-all}" > "$out/rows.tcl" || fail "mural list --what sta"
scenarios=$(sed -n 's/^set ::scenarios {\(.*\)}$/\1/p' "$out/rows.tcl")
[ -n "$scenarios" ] || fail "no scenarios in $out/rows.tcl"
last=$(echo $scenarios | awk '{print $NF}')
cat > "$out/run_lifetime.tcl" <<TCL
source {$out/rows.tcl}
set ::libdir {$libdir}
set ::outdir {$out}
set ::clock_slew_ps $slew
source {$root/sta/lifetime.tcl}
TCL
${STA:-sta} -no_init -no_splash -exit "$out/run_lifetime.tcl" > "$log" 2>&1
rc=$?
nwarn=$(grep -c '^Warning' "$log"); nerr=$(grep -c '^Error' "$log")
echo "sta_lifetime: $nwarn warnings, $nerr errors, sta exit $rc (log $log)"
if [ $rc -ne 0 ] || [ "$nwarn" -ne 0 ] || [ "$nerr" -ne 0 ]; then
  grep '^Warning\|^Error' "$log" >&2; fail "sta/lifetime.tcl"
fi

for f in pipeline.sdc lifetime.txt paths.txt $(for c in $scenarios; do echo sta_$c.rpt; done); do
  [ -s "$out/$f" ] || fail "$out/$f missing or empty"
done
grep -q '^lifetime: ' "$out/lifetime.txt" || fail "no lifetime line in lifetime.txt"

num='-\{0,1\}[0-9][0-9]*\.[0-9][0-9]*'
# corner lines: the worst setup-checked path, path_ps = arrival + setup (to the 3 decimals printed).
# hold lines: checked (met or violated, slack = arrival - hold, its sign the status) exactly
# when the library has setup (and hold) arcs, else hold=unchecked.
if grep -q '^setup arcs in library: yes' "$out/lifetime.txt"; then arcs=yes; else arcs=no; fi
for c in $scenarios; do
  n=$(grep -c "^corner=$c arrival_ps=$num startpoint=[^ ]*/[^ ]* endpoint=[^ ]*/[^ ]* slack_ps=$num setup_ps=$num path_ps=$num\$" "$out/paths.txt")
  [ "$n" -eq 1 ] || fail "paths.txt: expected 1 well-formed corner line for $c, found $n"
  grep "^corner=$c arrival_ps=" "$out/paths.txt" | sed 's/.* arrival_ps=\([^ ]*\) .* setup_ps=\([^ ]*\) path_ps=\([^ ]*\)$/\1 \2 \3/' |
    awk '{ d = $1 + $2 - $3; if (d < 0) d = -d; exit !(d <= 0.0015) }' || fail "paths.txt: $c path_ps is not arrival_ps + setup_ps"
  if [ $arcs = no ]; then
    grep "^corner=$c arrival_ps=" "$out/paths.txt" | grep -q ' setup_ps=0\.000 ' || fail "paths.txt: $c has a setup time without setup arcs"
    n=$(grep -c "^corner=$c hold=unchecked\$" "$out/paths.txt")
    [ "$n" -eq 1 ] || fail "paths.txt: expected 1 'corner=$c hold=unchecked' line (no setup/hold arcs), found $n"
  else
    n=$(grep -c "^corner=$c hold=\(met\|violated\) hold_arrival_ps=$num hold_ps=$num hold_slack_ps=$num startpoint=[^ ]*/[^ ]* endpoint=[^ ]*/[^ ]* edge=\(rise\|fall\)\$" "$out/paths.txt")
    [ "$n" -eq 1 ] || fail "paths.txt: expected 1 well-formed hold line for $c, found $n"
    grep "^corner=$c hold=" "$out/paths.txt" | sed 's/.* hold=\([^ ]*\) hold_arrival_ps=\([^ ]*\) hold_ps=\([^ ]*\) hold_slack_ps=\([^ ]*\) .*/\1 \2 \3 \4/' |
      awk '{ d = $2 - $3 - $4; if (d < 0) d = -d; ok = d <= 0.0015 && (($1 == "met") == ($4 >= 0)); exit !ok }' ||
      fail "paths.txt: $c hold line: slack is not arrival - hold, or the status does not match its sign"
    grep "^corner=$c hold=" "$out/paths.txt" | sed 's/^corner=\([^ ]*\) hold=\([^ ]*\) .*hold_slack_ps=\([^ ]*\) .*/ok: hold \1 \2 (slack \3 ps)/'
  fi
done
# pin lines: the worst path ending at r2/D (what mural path simulates), r1/CLK first,
# r2/D last, arrivals never decreasing, every pin line of the corner well-formed.
for c in fresh $last; do
  n=$(grep -c "^corner=$c pin=[^ ]* arrival_ps=$num slew_ps=$num edge=\(rise\|fall\)\$" "$out/paths.txt")
  all=$(grep -c "^corner=$c pin=" "$out/paths.txt")
  [ "$n" -ge 2 ] || fail "paths.txt: fewer than 2 well-formed pin lines for $c"
  [ "$n" -eq "$all" ] || fail "paths.txt: $((all - n)) malformed pin lines for $c"
  first=$(grep "^corner=$c pin=" "$out/paths.txt" | head -1 | sed 's/.* pin=\([^ ]*\) .*/\1/')
  last=$(grep "^corner=$c pin=" "$out/paths.txt" | tail -1 | sed 's/.* pin=\([^ ]*\) .*/\1/')
  [ "$first" = r1/CLK ] && [ "$last" = r2/D ] || fail "paths.txt: $c pin lines run $first -> $last, not r1/CLK -> r2/D"
  grep "^corner=$c pin=" "$out/paths.txt" | sed 's/.* arrival_ps=\([^ ]*\) .*/\1/' |
    awk 'NR > 1 && $1 + 0 < prev { exit 1 } { prev = $1 + 0 }' || fail "paths.txt: $c arrivals decrease along the path"
  echo "ok: paths.txt $c: $n pin lines, $first -> $last"
  # check_end lines: r2/D per data edge, path_ps = arrival + setup; sta_worst=yes on the pin
  # lines' end edge, at the arrival of their last line.
  for e in rise fall; do
    n=$(grep -c "^corner=$c check_end=r2/D edge=$e arrival_ps=$num setup_ps=$num path_ps=$num slack_ps=$num sta_worst=\(yes\|no\)\$" "$out/paths.txt")
    [ "$n" -eq 1 ] || fail "paths.txt: expected 1 well-formed check_end line for $c $e, found $n"
    grep "^corner=$c check_end=r2/D edge=$e " "$out/paths.txt" | sed 's/.* arrival_ps=\([^ ]*\) setup_ps=\([^ ]*\) path_ps=\([^ ]*\) .*/\1 \2 \3/' |
      awk '{ d = $1 + $2 - $3; if (d < 0) d = -d; exit !(d <= 0.0015) }' || fail "paths.txt: $c $e check_end path_ps is not arrival_ps + setup_ps"
  done
  [ "$(grep -c "^corner=$c check_end=r2/D .* sta_worst=yes\$" "$out/paths.txt")" -eq 1 ] || fail "paths.txt: $c: not exactly one sta_worst=yes check_end line"
  last_line=$(grep "^corner=$c pin=r2/D " "$out/paths.txt" | tail -1)
  ea=$(echo "$last_line" | sed 's/.* arrival_ps=\([^ ]*\) .* edge=\([a-z]*\)$/\1 \2/')
  wa=$(grep "^corner=$c check_end=r2/D .* sta_worst=yes\$" "$out/paths.txt" | sed 's/.* edge=\([a-z]*\) arrival_ps=\([^ ]*\) .*/\2 \1/')
  [ "$ea" = "$wa" ] || fail "paths.txt: $c: pin lines end at r2/D '$ea' (arrival edge), the sta_worst check_end line is '$wa'"
  grep "^corner=$c check_end=" "$out/paths.txt" | sed 's/^corner=\([^ ]*\) check_end=\([^ ]*\) edge=\([a-z]*\) arrival_ps=\([^ ]*\) setup_ps=\([^ ]*\) path_ps=\([^ ]*\) .*/ok: \1 \2 \3: arrival \4 + setup \5 = \6 ps/'
done
grep -q "^lifetime_s=\($num\|[0-9.e+]*\|beyond_10y\) period_ps=$num\$" "$out/paths.txt" || fail "paths.txt: bad lifetime_s line"
bad=$(grep -v '^#' "$out/paths.txt" | grep -vc '^corner=\|^lifetime_s=')
[ "$bad" -eq 0 ] || fail "paths.txt: $bad unexpected lines"
sed -n '/^corner /,$p' "$out/lifetime.txt"
echo "PASS: sta_lifetime"
