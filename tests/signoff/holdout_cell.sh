#!/bin/sh
# Usage: tests/signoff/holdout_cell.sh MURAL WORKDIR CELL POINTS
# A cell the catalogue does not hold, added with no code change (issue 13, item 8): the cell
# group tests/cases/holdout/CELL.lib is appended to a throwaway copy of cells/catalogue.lib,
# and with MURAL_CATALOGUE naming that copy the chain runs on it at the home corner, fresh:
# its logic by simulation, its characterisation, the independent reference of every table
# (POINTS off-grid points per arc) and, for a flop, the constraint check at V +- 1 ps; then
# `mural verify-build` judges that build's figures (c-arc, sense, pin, d, tables, c-constraint,
# logic) and must find no miss. The copy also leaves the real catalogue's cells unchanged.
set -u
[ $# -eq 4 ] || { echo "usage: $0 MURAL WORKDIR CELL POINTS" >&2; exit 2; }
mural=$1; work=$2; cell=$3; points=$4
root=$(cd "$(dirname "$0")/../.." && pwd)
fail() { echo "FAIL: $*" >&2; exit 1; }
row=$root/tests/cases/holdout/$cell.lib
[ -f "$row" ] || fail "no hold-out row $row"
rm -rf "$work"; mkdir -p "$work" || exit 1
cat=$work/catalogue.lib
"$mural" list --what cells | grep -qx "$cell" && fail "$cell is already in the catalogue: not a hold-out"
# The copy: the real catalogue with the cell group inserted before the library's last brace.
awk -v row="$row" '{ lines[NR] = $0 } END {
  last = NR; while (last > 0 && lines[last] !~ /^}/) last--
  for (i = 1; i < last; i++) print lines[i]
  while ((getline l < row) > 0) print l
  for (i = last; i <= NR; i++) print lines[i] }' "$root/cells/catalogue.lib" > "$cat"
export MURAL_CATALOGUE=$cat
"$mural" list --what cells | grep -qx "$cell" || fail "the copy does not hold $cell"
corner=$("$mural" list --what corners | head -1)
echo "hold-out $cell at $corner, fresh, from $cat; arcs derived from its row:"
"$mural" list --what arcs --cell "$cell" || fail "no arcs derived for $cell"
run=$work/run
"$mural" logic --run "$run" --cell "$cell" --corner "$corner" || fail "logic of $cell"
"$mural" char --run "$run" --cell "$cell" --corner "$corner" --scenario fresh || fail "char of $cell"
"$mural" check --run "$run" --cell "$cell" --corner "$corner" --scenario fresh --points "$points" || fail "reference of $cell"
if "$mural" list --what arcs --cell "$cell" | grep -q '^setup/hold'; then
  "$mural" check-constraint --run "$run" --cell "$cell" --corner "$corner" --scenario fresh --points "$points" ||
    fail "constraint check of $cell"
fi
"$mural" verify-build --run "$run" --cell "$cell" --corner "$corner" --scenario fresh --points "$points" ||
  fail "verify-build of $cell"
echo "PASS: hold-out $cell added by its catalogue row alone"
