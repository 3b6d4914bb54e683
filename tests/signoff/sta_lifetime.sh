#!/bin/sh
# Usage: tests/signoff/sta_lifetime.sh LIBDIR OUTDIR [CLOCK_SLEW_PS]
# Runs sta/lifetime.tcl on LIBDIR/mural_<home corner>_<scenario>.lib (rows of the catalogue, from
# `$MURAL list --what sta`; MURAL defaults to build/mural), writes
# OUTDIR/{pipeline.sdc,sta_<corner>.rpt,lifetime.txt,paths.txt,sta_lifetime.log}
# and fails if sta fails, its log has a Warning/Error line, or the outputs are malformed
# (corner, hold, pin, check_end and lifetime lines of paths.txt, see sta/lifetime.tcl), or the
# per-condition lifetimes are not monotone: along the conditions in catalogue order (WC, Nom,
# BC: the same ages at a larger alpha and temperature shift more, so the worst comes first)
# a lifetime is never shorter than the one before, and after a "beyond <age>" never <= age.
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
conditions=$(sed -n 's/^set ::conditions {\(.*\)}$/\1/p' "$out/rows.tcl")
[ -n "$conditions" ] || fail "no ageing conditions in $out/rows.tcl"
check_scenarios=$(sed -n 's/^set ::check_scenarios {\(.*\)}$/\1/p' "$out/rows.tcl")
[ "$(echo $check_scenarios | wc -w)" -eq 2 ] || fail "not two check scenarios in $out/rows.tcl"
# row_of ARRAY SCENARIO: the scenario's entry in rows.tcl's `array set ::ARRAY {...}` (age_s:
# its age in s, condition: its condition, none for fresh)
row_of() {
  sed -n "s/^array set ::$1 {\(.*\)}\$/\1/p" "$out/rows.tcl" | tr ' ' '\n' | sed -n "/^$2\$/{n;p;q}"
}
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
for c in $check_scenarios; do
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
# lifetime lines, one per condition of the sample (none for another): in lifetime.txt
#   lifetime C: <s> s = <y> years (D reaches 1.15 x fresh between A and B, interpolated in t^(1/6))
#   lifetime C: beyond <age> (D stays below 1.15 x fresh up to S: D +x %)
# in paths.txt  lifetime condition=C lifetime_s=<s>|beyond_<age> period_ps=P, the two agreeing;
# a number lies between 0 and the condition's oldest age and some scenario of the condition has
# slack <= 0 (to the printed digits), "beyond" only when every one has slack >= 0; the
# lifetime_s= line is the first condition's.
sci='[0-9][0-9.]*\(e[-+][0-9][0-9]*\)\{0,1\}'
period=$(sed -n 's/^create_clock -name clk -period \([^ ]*\) .*/\1/p' "$out/pipeline.sdc")
[ "$(grep -c '^lifetime [^ ]*: ' "$out/lifetime.txt")" -eq "$(echo $conditions | wc -w)" ] || fail "lifetime.txt: not one lifetime line per condition ($conditions)"
[ "$(grep -c '^lifetime condition=' "$out/paths.txt")" -eq "$(echo $conditions | wc -w)" ] || fail "paths.txt: not one lifetime line per condition ($conditions)"
prev=; prev_v=
for k in $conditions; do
  lt=$(grep "^lifetime $k: " "$out/lifetime.txt")
  pl=$(grep "^lifetime condition=$k lifetime_s=\($sci\|beyond_[0-9][0-9]*\(y\|mo\|s\)\) period_ps=$period\$" "$out/paths.txt")
  [ "$(echo "$pl" | grep -c .)" -eq 1 ] || fail "paths.txt: expected 1 well-formed 'lifetime condition=$k lifetime_s=... period_ps=$period' line"
  v=$(echo "$pl" | sed 's/.* lifetime_s=\([^ ]*\) .*/\1/')
  scen=$(for c in $scenarios; do [ "$(row_of condition $c)" = "$k" ] && echo $c; done)
  slacks=$(for c in $scen; do grep "^corner=$c arrival_ps=" "$out/paths.txt" | sed 's/.* slack_ps=\([^ ]*\) .*/\1/'; done)
  oldest_s=$(for c in $scen; do row_of age_s $c; done | sort -n | tail -1)
  [ -n "$scen" ] && [ -n "$oldest_s" ] || fail "rows.tcl: no scenario of condition $k"
  case $v in
    beyond_*)
      echo "$lt" | grep -q "^lifetime $k: beyond [0-9][0-9]* \(years\{0,1\}\|months\{0,1\}\|s\) (D stays below 1\.15 x fresh up to [^ ]*: D [-+][0-9.]* %)\$" ||
        fail "lifetime.txt: bad or disagreeing lifetime line for $k (paths.txt: $v): $lt"
      echo "$slacks" | awk '$1 + 0 < -0.0015 { exit 1 }' || fail "lifetime $k $v, but a $k scenario has negative slack: $slacks"
      bound=$(echo "$v" | sed 's/beyond_//' | awk '/y$/ { print $1 * 31557600; next } /mo$/ { print $1 * 2629800; next } { print $1 + 0 }')
      [ "$bound" = "$oldest_s" ] || fail "lifetime $k $v is not beyond the oldest $k age ($oldest_s s)" ;;
    *)
      echo "$lt" | grep -q "^lifetime $k: $sci s = [0-9.]* years (D reaches 1\.15 x fresh between [^ ]* and [^ ]*, interpolated in t^(1/6))\$" ||
        fail "lifetime.txt: bad or disagreeing lifetime line for $k (paths.txt: $v): $lt"
      awk -v v="$v" -v o="$oldest_s" 'BEGIN { exit !(v > 0 && v <= o * (1 + 1e-6)) }' || fail "lifetime $k: $v s is not within (0, $oldest_s] s"
      echo "$slacks" | awk '$1 + 0 <= 0.0015 { f = 1 } END { exit !f }' || fail "lifetime $k $v s, but every $k scenario meets the period: $slacks"
      bound=$v ;;
  esac
  # monotone: a number is never below the previous condition's number, and after a beyond
  # never at or below its bound (so with the same ages: once beyond, beyond after it)
  if [ -n "$prev" ]; then
    case $prev_v in
      beyond_*) case $v in beyond_*) ;; *) awk -v v="$v" -v b="$prev_b" 'BEGIN { exit !(v > b) }' ||
                  fail "lifetimes not monotone: $prev $prev_v, then $k $v s" ;; esac ;;
      *) case $v in beyond_*) ;; *) awk -v v="$v" -v p="$prev_v" 'BEGIN { exit !(v >= p) }' ||
                  fail "lifetimes not monotone: $prev $prev_v s, then $k $v s" ;; esac ;;
    esac
  fi
  echo "ok: lifetime $k: $v ($(echo "$lt" | sed "s/^lifetime $k: //"))"
  prev=$k; prev_v=$v; prev_b=$bound
done
first=$(echo $conditions | awk '{print $1}')
first_v=$(sed -n "s/^lifetime condition=$first lifetime_s=\([^ ]*\) .*/\1/p" "$out/paths.txt")
n=$(grep -c "^lifetime_s=$first_v period_ps=$period\$" "$out/paths.txt")
[ "$n" -eq 1 ] && [ "$(grep -c '^lifetime_s=' "$out/paths.txt")" -eq 1 ] ||
  fail "paths.txt: expected one 'lifetime_s=$first_v period_ps=$period' line (the first condition's, $first)"
bad=$(grep -v '^#' "$out/paths.txt" | grep -vc '^corner=\|^lifetime_s=\|^lifetime condition=')
[ "$bad" -eq 0 ] || fail "paths.txt: $bad unexpected lines"
sed -n '/^corner /,$p' "$out/lifetime.txt"
echo "PASS: sta_lifetime"
