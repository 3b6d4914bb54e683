#!/bin/sh
# Usage: tests/signoff/verify_incomplete.sh MURAL RUN POINTS UNMET [VERIFY OPTIONS (the M1 sample)]
# mural verify refuses incomplete data: on a copy of what the chain wrote (never the run
# itself), each case below removes or shortens one thing and verify must exit 1 naming it;
# the untouched copy must pass, so each miss is the case's doing.
set -u
[ $# -ge 4 ] || { echo "usage: $0 MURAL RUN POINTS UNMET [VERIFY OPTIONS]" >&2; exit 2; }
mural=$1; run=$2; points=$3; unmet=$4; shift 4
extra="$*"
tmp=$(mktemp -d "${TMPDIR:-/tmp}/verify_incomplete.XXXXXX") || exit 1
fail() { echo "FAIL: $*" >&2; exit 1; }
copy() {
  rm -rf "$tmp/run" && mkdir -p "$tmp/run" || exit 1
  for d in char check path faults sta device sens logic stress ageing; do [ -d "$run/$d" ] && cp -r "$run/$d" "$tmp/run/"; done
  rm -rf "$tmp/run/check/cache" "$tmp/run/char"/*/ "$tmp/run/sens"/work 2>/dev/null
}
# expect CASE PATTERN: verify on the copy exits 1 and its output has a MISS line matching PATTERN
expect() {
  out=$("$mural" verify --run "$tmp/run" --unmet "$unmet" --points "$points" $extra --report "$tmp/report.md" 2>&1); rc=$?
  if [ $rc -ne 1 ] || ! echo "$out" | grep "MISS" | grep -q -- "$2"; then
    echo "$out" | grep "MISS\|error" | head -5 >&2
    fail "$1: verify exit $rc, no MISS line matching '$2'"
  fi
  echo "ok: $1 -> $(echo "$out" | grep MISS | grep -- "$2" | head -1 | cut -c1-160)"
}

copy
out=$("$mural" verify --run "$tmp/run" --unmet "$unmet" --points "$points" $extra --report "$tmp/report.md" 2>&1) \
  || { echo "$out" | grep "MISS\|error" | head -5 >&2; fail "the untouched copy does not pass"; }
echo "ok: the untouched copy passes"

cell=DFFHQNx1_ASAP7_75t_R
copy; rm "$tmp/run/check/${cell}_TT_wc_10y.tsv"
expect "missing reference" "no independent reference .*${cell}_TT_wc_10y"
copy; rm "$tmp/run/char/NOR2xp33_ASAP7_75t_R_TT_fresh.lib"
expect "missing cell Liberty" "no Liberty .*NOR2xp33_ASAP7_75t_R_TT_fresh"
# Another corner's build (a row of the catalogue at FF), and a cell's logic check.
copy; rm "$tmp/run/char/INVx1_ASAP7_75t_R_FF_fresh.lib"
expect "missing corner build" "no Liberty .*INVx1_ASAP7_75t_R_FF_fresh"
copy; rm "$tmp/run/logic/NAND2xp33_ASAP7_75t_R_SS.tsv"
expect "missing logic check" "NAND2xp33_ASAP7_75t_R SS: .*no logic report"
# A reference with one point fewer than required on every table of the cell.
copy; f="$tmp/run/check/INVx1_ASAP7_75t_R_TT_wc_10y.tsv"
awk -F'\t' '$1!="arc" {print; next} {k=$3" "$5; if (++n[k] > 1) print}' "$f" > "$f.new" && mv "$f.new" "$f"
expect "short point count" "INVx1_ASAP7_75t_R TT wc_10y A->Y cell_rise: $((points - 1)) points ($points required)"
# The constraint check (c-constraint): a missing scenario, and one point short on one table.
copy; rm "$tmp/run/check/${cell}_TT_wc_10y.constraint.tsv"
expect "missing constraint check" "${cell} TT D setup_rising rise_constraint wc_10y: no constraint check"
copy; f="$tmp/run/check/${cell}_TT_fresh.constraint.tsv"
awk -F'\t' '!($2 == "setup_rising" && $3 == "rise_constraint") || ++n > 2' "$f" > "$f.new" && mv "$f.new" "$f"
expect "short constraint point count" "${cell} TT D setup_rising rise_constraint fresh: $((points - 1)) points ($points required)"
# A constraint table missing from one aged Liberty: its min_pulse_width group becomes another kind.
copy; f="$tmp/run/char/${cell}_TT_wc_10y.lib"
sed 's/timing_type : min_pulse_width;/timing_type : minimum_period;/' "$f" > "$f.new" && mv "$f.new" "$f"
expect "missing constraint table" "${cell} TT CLK min_pulse_width rise_constraint wc_10y"
# Figure e: a planted fault's result file missing, saying NOT CAUGHT, or holding another plant's
# row; a control missing. (Each plant's own test writes its file: tests/plants/run_plant.sh.)
copy; rm "$tmp/run/faults/time-unit-1ns.tsv"
expect "missing fault" "fault time-unit-1ns: no result"
copy; f="$tmp/run/faults/time-unit-1ns.tsv"; awk -F'\t' -v OFS='\t' 'NR == 2 { $9 = "NOT CAUGHT" } 1' "$f" > "$f.new" && mv "$f.new" "$f"
expect "fault not caught" "time-unit-1ns on DFFHQNx1_ASAP7_75t_R fresh.*NOT CAUGHT"
copy; cp "$tmp/run/faults/cap-unit-1pf.tsv" "$tmp/run/faults/time-unit-1ns.tsv"
expect "foreign fault file" "fault time-unit-1ns: .*holds no row of it"
# The list itself garbled (a row cut to five fields) or empty of rows: a miss, never a pass.
list=$(echo "$extra" | sed -n 's/.*--faults \([^ ]*\).*/\1/p')
[ -f "$list" ] || fail "no --faults list among the verify options"
copy; awk -F'\t' -v OFS='\t' '!/^#/ && !done { NF = 5; done = 1 } 1' "$list" > "$tmp/plants.list"
extra_list=$extra; extra=$(echo "$extra_list" | sed "s|--faults [^ ]*|--faults $tmp/plants.list|")
expect "garbled list of plants" "plants.list:[0-9]*: not 6 tab-separated fields"
grep '^#' "$list" > "$tmp/plants.list"
expect "empty list of plants" "lists no fault"
extra=$extra_list
copy; f="$tmp/run/faults/controls.tsv"; grep -v "^control INVx1_ASAP7_75t_R	" "$f" > "$f.new" && mv "$f.new" "$f"
expect "missing control" "control INVx1_ASAP7_75t_R: no result"
copy; rm "$tmp/run/path/path.tsv"
expect "missing path check" "no path comparison for fresh"
copy; rm "$tmp/run/path/period.tsv"
expect "missing period search" "no failing-period comparison of both data edges for fresh"
copy; f="$tmp/run/path/period.tsv"; grep -v "^wc_10y	" "$f" > "$f.new" && mv "$f.new" "$f"
expect "missing period scenario" "no failing-period comparison of both data edges for wc_10y"
# Milestone 1: a missing fit, a playback short of its points, a device missing from a sweep.
copy; rm "$tmp/run/device/fit_TT.tsv"
expect "missing fit" "pmos_rvt TT: no fitted parameters"
copy; f="$tmp/run/device/playback_TT.tsv"
awk -F'\t' '$1!="pmos_rvt" || ++n > 1' "$f" > "$f.new" && mv "$f.new" "$f"
expect "short playback" "pmos_rvt TT: [0-9]* unseen points"
copy; f="$tmp/run/device/sweep_SS.tsv"; grep -v "^nmos_lvt	" "$f" > "$f.new" && mv "$f.new" "$f"
expect "device missing from a sweep" "SS nmos_lvt: 0 of 7 curves"
# sens: a missing prediction file, and one unseen scenario gone from it.
copy; rm "$tmp/run/sens/${cell}_TT.tsv"
expect "missing sens" "sens.*${cell}: cannot read"
copy; f="$tmp/run/sens/${cell}_TT.tsv"; awk -F'\t' '$2 != "wc_2y"' "$f" > "$f.new" && mv "$f.new" "$f"
expect "missing unseen scenario" "${cell} setup_rising fall_constraint wc_2y: no prediction"
# Issue 14: an aged build without its cell's stress report.
copy; rm "$tmp/run/stress/${cell}_TT.tsv"
expect "missing stress report" "${cell} TT: .*cannot read the stress report"
rm -rf "$tmp"
echo "PASS: verify_incomplete"
