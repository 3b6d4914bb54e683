#!/usr/bin/env bash
# tests/signoff/planted_build.py refuses what must not be taken for a planted build: a patch
# whose context no longer matches the source (a stale patch), one that names no file, one that
# touches data read at run time from the original tree (decks/), and a patch that applies but
# does not compile. Each must exit non-zero with its reason; a planted test that met any of them
# writes no "caught" (tests/plants/run_plant.sh, run_code_plant.sh).
#   test_planted_build.sh WORK_DIR        (env: MURAL_BUILD, JOBS)
set -uo pipefail
work=$1
here=$(cd "$(dirname "$0")" && pwd)
pb=$here/../signoff/planted_build.py
rm -rf "$work" && mkdir -p "$work"
fails=0
expect() {  # expect CASE PATCH PATTERN
  out=$(/usr/bin/python3 "$pb" "$2" "$work/$1" 2>&1); rc=$?
  if [ $rc -ne 0 ] && echo "$out" | grep -q -- "$3"; then
    echo "ok: $1 refused: $(echo "$out" | grep -- "$3" | head -1)"
  else
    echo "$out" | tail -5; echo "FAIL: $1: exit $rc, no line matching '$3'"; fails=$((fails + 1))
  fi
}
good=$here/coarse-step.patch
# The good patch itself applies (the control: the cases below fail by their own doing).
/usr/bin/python3 "$pb" "$good" "$work/control" > "$work/control.out" 2>&1 \
  || { tail -5 "$work/control.out"; echo "FAIL: the control patch does not build"; exit 1; }
echo "ok: control $(basename "$good") builds"
# A stale patch: one context line of the hunk changed.
awk '!done && /^ / && NR > 12 { sub(/^ /, " STALE "); done = 1 } 1' "$good" > "$work/stale.patch"
cmp -s "$good" "$work/stale.patch" && { echo "FAIL: could not make the stale patch"; exit 1; }
expect stale "$work/stale.patch" "does not apply cleanly"
printf 'DELIBERATE TEST BUG -- names no file\n' > "$work/empty.patch"
expect empty "$work/empty.patch" "names no file"
sed 's#src/cell/arc.cc#decks/check_comb.sp#g' "$good" > "$work/data.patch"
expect data "$work/data.patch" "read at run time"
# A patch that applies but does not compile: its added line made a syntax error.
sed 's/^+\(const double kFastStepCap = 20e-12\);/+\1 not C++;/' "$good" > "$work/broken.patch"
cmp -s "$good" "$work/broken.patch" && { echo "FAIL: could not make the broken patch"; exit 1; }
expect broken "$work/broken.patch" "does not build"
[ $fails -eq 0 ] || { echo "FAIL: test_planted_build: $fails case(s)"; exit 1; }
echo "PASS: planted_build.py refuses stale, empty, data and broken patches"
