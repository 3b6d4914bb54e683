#!/bin/bash
# Usage: tests/signoff/bad_input.sh MURAL RUN WORKDIR
# Issue 26, items 1 and 2: bad input loses nothing. On a copy of the finished run folder RUN (its
# logic, stress, char, check, device and kit folders, without the cache) in WORKDIR, each case
# below is planted in a catalogue copy named by MURAL_CATALOGUE (or on the command line), and
# mural logic, stress, char, check and check-constraint must each fail with a message naming
# the problem; every file of the copy is then checked by sha256sum to be what it was before.
#  1. a misspelt pin: CLKK in pin and clocked_on of DFFHQNx1_ASAP7_75t_R (the kit's port is CLK);
#  2. a function the netlist contradicts: next_state "D" on DFFHQNx1_ASAP7_75t_R (a QN flop);
#     mural logic simulates and fails (its failed report goes to logic/failed/), the others
#     refuse the report of another row;
#  3. an unknown cell: a row nokitx1_ASAP7_75t_R the kit lacks, and --cell nokitx1_ASAP7_75t_R;
#  4. a corner the kit lacks: a corner row XX (model card 7nm_XX.pm), and --corner XX;
#  5. no logic report: stress, char, check and check-constraint refuse naming the report and
#     mural logic.
# The flop's good logic report is made first on the copy (one ngspice run, a cache of the test's
# own), so that the refusals are the planted cases', not an older report's.
set -u
[ $# -eq 3 ] || { echo "usage: $0 MURAL RUN WORKDIR" >&2; exit 2; }
mural=$1; chain=$2; work=$3
src=$(cd "$(dirname "$0")/../.." && pwd)
fail() { echo "FAIL: $*" >&2; exit 1; }
rm -rf "$work"; mkdir -p "$work/run" || exit 1
run=$work/run; cache=$work/cache
dff=DFFHQNx1_ASAP7_75t_R
corner=$("$mural" list --what corners | head -1)
[ -n "$corner" ] || fail "no corner row"
for d in logic stress char check device kit; do
  [ -d "$chain/$d" ] || fail "the chain's run $chain has no $d folder (make chain first)"
  cp -a "$chain/$d" "$run/" || fail "copy of $chain/$d"
done
"$mural" logic --run "$run" --cache "$cache" --cell $dff --corner "$corner" >"$work/good-logic.log" 2>&1 ||
  { cat "$work/good-logic.log"; fail "the flop's logic on the unplanted catalogue"; }

snapshot() { (cd "$run" && find . -type f ! -path './logic/failed/*' -print0 | sort -z | xargs -0 sha256sum) > "$1"; }
snapshot "$work/before.sha256"
echo "$(wc -l < "$work/before.sha256") files of the copy hashed before the planted cases"
unchanged() {  # every file hashed before is unchanged, and no temporary file is left
  (cd "$run" && sha256sum --quiet -c "$work/before.sha256") || fail "$1: a file of the run folder changed"
  left=$(find "$run" -name '*.tmp*' | head -1)
  [ -z "$left" ] || fail "$1: a temporary file is left: $left"
  echo "  $1: all $(wc -l < "$work/before.sha256") files unchanged (sha256sum -c)"
}
# refuses NAME EXPECT ARGS...: the command fails, and its message holds EXPECT.
refuses() {
  local name=$1 expect=$2; shift 2
  out=$("$mural" "$@" 2>&1); rc=$?
  [ $rc -ne 0 ] || fail "$name: mural $1 exited 0: $out"
  printf '%s\n' "$out" | grep -qF -- "$expect" || fail "$name: mural $1's message lacks '$expect': $out"
  echo "  $name: mural $1 exit $rc: $(printf '%s\n' "$out" | grep -F -- "$expect" | head -1)"
}
# Every command of a build by hand on one cell and corner (scenario fresh).
each() {
  local name=$1 expect=$2 cell=$3 k=$4
  refuses "$name" "$expect" logic --run "$run" --cache "$cache" --cell "$cell" --corner "$k"
  refuses "$name" "$expect" stress --run "$run" --cache "$cache" --cell "$cell" --corner "$k"
  refuses "$name" "$expect" char --run "$run" --cache "$cache" --cell "$cell" --corner "$k" --scenario fresh
  refuses "$name" "$expect" check --run "$run" --cache "$cache" --cell "$cell" --corner "$k" --scenario fresh --points 2
  refuses "$name" "$expect" check-constraint --run "$run" --cache "$cache" --cell "$cell" --corner "$k" --scenario fresh --points 2
}
# plant NAME SED: a catalogue copy with the sed script applied; fails when it changes nothing.
plant() {
  sed "$2" "$src/cells/catalogue.lib" > "$work/$1.lib"
  ! cmp -s "$src/cells/catalogue.lib" "$work/$1.lib" || fail "$1: the plant changed nothing"
  echo "$work/$1.lib"
}

echo "1. misspelt pin"
cat1=$(plant misspelt "/cell ($dff)/,/^  }/{s/pin (CLK)/pin (CLKK)/;s/clocked_on : \"CLK\"/clocked_on : \"CLKK\"/}") || exit 1
line=$(grep -n "cell ($dff)" "$cat1" | cut -d: -f1)
MURAL_CATALOGUE=$cat1 each misspelt "catalogue $cat1 line $line, cell ($dff): pin (CLKK) is not a port of the kit netlist" $dff "$corner"
unchanged misspelt

echo "2. function the netlist contradicts"
cat2=$(plant contradicted "/cell ($dff)/,/^  }/s/next_state : \"!D\"/next_state : \"D\"/") || exit 1
MURAL_CATALOGUE=$cat2 refuses contradicted "the simulation contradicts the catalogue $cat2" \
  logic --run "$run" --cache "$cache" --cell $dff --corner "$corner"
[ -s "$run/logic/failed/${dff}_$corner.tsv" ] || fail "contradicted: no failed report in $run/logic/failed"
MURAL_CATALOGUE=$cat2 refuses contradicted "the logic report $run/logic/${dff}_$corner.md was made from another row" \
  stress --run "$run" --cache "$cache" --cell $dff --corner "$corner"
MURAL_CATALOGUE=$cat2 refuses contradicted "made from another row of the cell" \
  char --run "$run" --cache "$cache" --cell $dff --corner "$corner" --scenario fresh
for c in check check-constraint; do
  MURAL_CATALOGUE=$cat2 refuses contradicted "made from another row of the cell" \
    $c --run "$run" --cache "$cache" --cell $dff --corner "$corner" --scenario fresh --points 2
done
unchanged contradicted

echo "3. unknown cell"
cat3=$work/nokit.lib
awk '/^  cell \(INVx1_ASAP7_75t_R\)/{inrow=1} inrow{row=row $0 "\n"} {print} inrow&&/^  }/{inrow=0; gsub(/INVx1_ASAP7_75t_R/,"nokitx1_ASAP7_75t_R",row); printf "%s", row}' \
  "$src/cells/catalogue.lib" > "$cat3"
grep -q "cell (nokitx1_ASAP7_75t_R)" "$cat3" || fail "nokit: the row was not planted"
line=$(grep -n "cell (nokitx1_ASAP7_75t_R)" "$cat3" | cut -d: -f1)
MURAL_CATALOGUE=$cat3 each nokit "catalogue $cat3 line $line, cell (nokitx1_ASAP7_75t_R): the kit netlist" \
  nokitx1_ASAP7_75t_R "$corner"
each nokit-name "cell nokitx1_ASAP7_75t_R is not in the catalogue" nokitx1_ASAP7_75t_R "$corner"
unchanged nokit

echo "4. corner the kit lacks"
cat4=$(plant corner "/mural_corner ($corner)/a\\
  mural_corner (XX) { model_card : \"7nm_XX.pm\"; nldm : \"XX\"; mural_scenarios : \"fresh\"; }") || exit 1
line=$(grep -n "mural_corner (XX)" "$cat4" | cut -d: -f1)
MURAL_CATALOGUE=$cat4 each corner "catalogue $cat4 line $line, mural_corner (XX): the kit has no model card 7nm_XX.pm" $dff XX
each corner-name "corner XX is not a row of the catalogue" $dff XX
unchanged corner

echo "5. no logic report"
mkdir -p "$work/nologic" && cp -a "$run/device" "$run/stress" "$work/nologic/" || fail "copy for the missing report"
(cd "$work/nologic" && find . -type f -print0 | sort -z | xargs -0 sha256sum) > "$work/nologic.sha256"
for c in stress char check check-constraint; do
  extra=; [ $c = stress ] || extra="--scenario fresh"; [ ${c%-constraint} = check ] && extra="$extra --points 2"
  refuses nologic "no logic report $work/nologic/logic/${dff}_$corner.tsv (and .md); \`mural logic --run $work/nologic --cell $dff --corner $corner\` makes it" \
    $c --run "$work/nologic" --cache "$cache" --cell $dff --corner "$corner" $extra
done
(cd "$work/nologic" && sha256sum --quiet -c "$work/nologic.sha256") || fail "nologic: a file changed"
[ ! -e "$work/nologic/logic" ] || fail "nologic: a logic folder was written"
echo "  nologic: all $(wc -l < "$work/nologic.sha256") files unchanged (sha256sum -c)"
echo "PASS: every planted bad input refused, every file already written unchanged"
