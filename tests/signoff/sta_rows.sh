#!/bin/sh
# Usage: tests/signoff/sta_rows.sh [MURAL]
# The rows `mural list --what sta` gives sta/lifetime.tcl, for both samples: every scenario
# with an age and a condition (none only for the one at age 0), the conditions in catalogue
# order and only those of the sample, and the two scenarios the path checks time (fresh and
# the worst condition's oldest, in every sample). Catalogue of the repository: the brief's WC,
# Nom and BC at 1 month, 1 year and 10 years; CI: fresh, WC 10 years and BC 1 year.
set -u
mural=${1:-$(cd "$(dirname "$0")/../.." && pwd)/build/mural}
fail() { echo "FAIL: $*" >&2; exit 1; }
for sample in all ci; do
  rows=$("$mural" list --what sta --sample $sample) || fail "mural list --what sta --sample $sample"
  echo "$rows" | sed "s/^/$sample: /"
  line() { echo "$rows" | sed -n "s/^$1 {\\(.*\\)}\$/\\1/p"; }
  scen=$(line 'set ::scenarios'); ages=$(line 'array set ::age_s'); conds=$(line 'array set ::condition')
  [ -n "$scen" ] || fail "$sample: no ::scenarios"
  # the arrays list the scenarios in order, one value each
  [ "$(echo $ages | awk '{ for (i = 1; i <= NF; i += 2) printf "%s ", $i }')" = "$scen " ] || fail "$sample: ::age_s is not one age per scenario"
  [ "$(echo $conds | awk '{ for (i = 1; i <= NF; i += 2) printf "%s ", $i }')" = "$scen " ] || fail "$sample: ::condition is not one condition per scenario"
  # condition none exactly at age 0, once
  echo "$ages $conds" | awk -v n=$(echo $scen | wc -w) '{ f = 0; for (i = 1; i <= n; i++) { a = $(2 * i); c = $(2 * n + 2 * i);
    if ((a == 0) != (c == "none")) exit 1; f += c == "none" } exit f != 1 }' || fail "$sample: condition none is not the one scenario at age 0"
  # the conditions: those of the scenarios, first appearance order
  want=$(echo $conds | awk '{ for (i = 2; i <= NF; i += 2) if ($i != "none" && !s[$i]++) printf "%s ", $i }')
  [ "$(line 'set ::conditions') " = "$want" ] || fail "$sample: ::conditions '$(line 'set ::conditions')', the scenarios' are '$want'"
done
# the repository's catalogue, by value
all=$("$mural" list --what sta --sample all); ci=$("$mural" list --what sta --sample ci)
echo "$all" | grep -qx 'set ::conditions {WC Nom BC}' || fail "all: conditions are not WC Nom BC"
echo "$all" | grep -qx 'array set ::condition {fresh none wc_1mo WC wc_1y WC wc_10y WC nom_1mo Nom nom_1y Nom nom_10y Nom bc_1mo BC bc_1y BC bc_10y BC}' ||
  fail "all: not fresh and WC, Nom, BC at 1 month, 1 year and 10 years"
echo "$all" | grep -qx 'array set ::age_s {fresh 0 wc_1mo 2629800 wc_1y 31557600 wc_10y 315576000 nom_1mo 2629800 nom_1y 31557600 nom_10y 315576000 bc_1mo 2629800 bc_1y 31557600 bc_10y 315576000}' ||
  fail "all: ages are not 0, 1 month, 1 year, 10 years (365.25-day years)"
echo "$ci" | grep -qx 'array set ::condition {fresh none wc_10y WC bc_1y BC}' && echo "$ci" | grep -qx 'set ::conditions {WC BC}' ||
  fail "ci: not fresh, wc_10y and bc_1y, conditions WC and BC"
for r in "$all" "$ci"; do echo "$r" | grep -qx 'set ::check_scenarios {fresh wc_10y}' || fail "check scenarios are not fresh and wc_10y"; done
echo "PASS: sta_rows"
