#!/usr/bin/env bash
# Runs one planted fault of tests/plants/plants.list on a copy and judges it with the product's
# own, unplanted checks; writes $MURAL_RUN/faults/<name>.tsv (the row mural verify's figure e
# reads) and exits 0 only when the fault is caught by a value outside its tolerance.
#   run_plant.sh NAME WORKDIR
# Environment: MURAL (the product's binary), MURAL_RUN (the chain's run folder, read: its
# Liberty files, references and cache), MURAL_SAMPLE (all|ci), MURAL_CHECK_POINTS, KIT (default
# $PDK_ROOT/asap7), MURAL_BUILD (the build tree planted_build.py copies).
#   kind liberty: tests/plants/liberty_plant.py edits a copy of the Liberty file char wrote;
#   kind netlist: tests/plants/netlist_plant.py edits a copy of the cell's netlist, which the
#                 product characterises (mural char --netlist, delay arcs);
#   kind patch:   tests/signoff/planted_build.py applies tests/plants/NAME.patch to a copy of the
#                 source and builds it; the planted binary characterises the cell (catcher
#                 values) or runs its own catcher (tests/plants/run_code_plant.sh).
# Nothing here writes into the chain's Liberty files or references: every edit is on a copy.
set -uo pipefail
name=$1 work=$2
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${MURAL:?}" "${MURAL_RUN:?}" "${MURAL_SAMPLE:?}" "${MURAL_CHECK_POINTS:?}"
KIT=${KIT:-$PDK_ROOT/asap7}
out=$MURAL_RUN/faults/$name.tsv
fail() { echo "FAIL: plant $name: $*"; exit 1; }

row=$(awk -F'\t' -v n="$name" '!/^#/ && $1 == n' "$here/plants.list")
[ -n "$row" ] || fail "not a row of tests/plants/plants.list"
IFS=$'\t' read -r _ kind cell scen catcher what <<< "$row"
home=$("$MURAL" list --what corners | head -1)
[ -n "$home" ] || fail "mural list gave no home corner"
mkdir -p "$MURAL_RUN/faults"
rm -f "$out"
if [ "$cell" != "-" ] && ! "$MURAL" list --what builds --sample "$MURAL_SAMPLE" | grep -qx "$cell:$home:$scen"; then
  # The fixed list holds it, the sample does not build its cell: mural verify does not expect it.
  echo "plant $name: $cell $home $scen is not built in sample $MURAL_SAMPLE; its test runs with that build"
  exit 0
fi
rm -rf "$work" && mkdir -p "$work"
echo "plant $name ($kind, caught by $catcher): $what"

# The result row: the judged row of the catcher's mechanism, verdict caught when mural judge
# finds it outside (verify::fault_caught, the gate unit-tested in tests/unit/test_gates.cc).
result() {  # result JUDGE_TSV MECHANISM
  local r
  r=$(awk -F'\t' -v m="$2" 'NR > 1 && $4 == m' "$1")
  [ -n "$r" ] || fail "$1 has no $2 row"
  printf 'fault\tcell\tscenario\tmechanism\tpoints\toutside\tworst_err_pct\tworst_err_abs\tverdict\n' > "$out"
  echo "$r" | awk -F'\t' -v OFS='\t' -v n="$name" -v c="$cell" -v s="$scen" \
    '{ print n, c, s, $4, $5, $6, $7, $8, $9 == "OUTSIDE" ? "caught" : "NOT CAUGHT" }' >> "$out"
  cat "$out"
  awk -F'\t' 'NR == 2 { exit $9 == "caught" ? 0 : 1 }' "$out" || fail "not caught"
  echo "PASS: plant $name caught"
}

judge() {  # judge LIB [REF]: values and sense of LIB against the reference of its build
  "$MURAL" judge --run "$MURAL_RUN" --cell "$cell" --scenario "$scen" --lib "$1" ${2:+--ref "$2"} \
    --out "$work/judge.tsv" || fail "mural judge did not run"
  result "$work/judge.tsv" "$catcher"
}

# A copy of the run folder's inputs a characterisation reads (logic reports; stress reports for an aged build),
# the chain's cache shared (read and added to; its entries are keyed by the deck text).
char_copy() {  # char_copy BINARY [char options...]
  local bin=$1; shift
  mkdir -p "$work/run"
  [ -d "$MURAL_RUN/stress" ] && cp -r "$MURAL_RUN/stress" "$work/run/"
  [ -d "$MURAL_RUN/logic" ] && cp -r "$MURAL_RUN/logic" "$work/run/"  # char refuses a cell without its logic report
  "$bin" char --run "$work/run" --cache "$MURAL_RUN/cache" --kit "$KIT" --cell "$cell" --corner "$home" \
    --scenario "$scen" --scope delay "$@" || fail "the planted characterisation did not run through (a run that fails is not a catch)"
  lib=$work/run/char/${cell}_${home}_${scen}.lib
}

case $kind in
  liberty)
    src=$MURAL_RUN/char/${cell}_${home}_${scen}.lib
    [ -s "$src" ] || fail "no Liberty $src"
    /usr/bin/python3 "$here/liberty_plant.py" "$name" "$src" "$work/planted.lib" || fail "the edit did not apply"
    cmp -s "$src" "$work/planted.lib" && fail "the planted copy equals $src"
    case $catcher in
      values|sense) judge "$work/planted.lib" ;;
      reference)
        "$MURAL" check --run "$MURAL_RUN" --kit "$KIT" --cell "$cell" --corner "$home" --scenario "$scen" \
          --points "$MURAL_CHECK_POINTS" --enable-from "$work/planted.lib" --out "$work/reference.tsv" \
          || fail "the reference as the planted file says did not run through"
        catcher=values judge "$work/planted.lib" "$work/reference.tsv" ;;
      constraint)
        # The tables the edit touches (the check runs those only); the edge of the setup group.
        edge=$(sed -n 's/.*timing_type : setup_\([a-z]*\);.*/\1/p' "$src" | head -1)
        [ -n "$edge" ] || fail "$src has no setup timing group"
        case $name in
          setup-rise-fall-swapped) pick=(--timing-types "setup_$edge") ;;
          latch-setup-hold-swapped) pick=(--timing-types "setup_$edge,hold_$edge") ;;
          scan-se-si-swapped) pick=(--pins SE,SI) ;;
          *) fail "no constraint tables named for this plant in run_plant.sh" ;;
        esac
        "$MURAL" check-constraint --run "$MURAL_RUN" --kit "$KIT" --cell "$cell" --corner "$home" --scenario "$scen" \
          --points "$MURAL_CHECK_POINTS" "${pick[@]}" --lib "$work/planted.lib" --out "$work/constraint.tsv" \
          || fail "the constraint check of the planted copy did not run through"
        "$MURAL" judge --run "$MURAL_RUN" --cell "$cell" --scenario "$scen" --constraint "$work/constraint.tsv" \
          --out "$work/judge.tsv" || fail "mural judge did not run"
        result "$work/judge.tsv" constraint ;;
      *) fail "catcher $catcher is not one of a Liberty plant" ;;
    esac ;;
  netlist)
    pin=$("$MURAL" list --what arcs --cell "$cell" | awk -F'\t' 'NR == 1 { print $3 }')
    [ -n "$pin" ] || fail "no output pin of $cell from mural list --what arcs"
    /usr/bin/python3 "$here/netlist_plant.py" "$name" "$cell" "$pin" "$KIT/netlist/asap7sc7p5t_28_R.sp" "$work/cell.sp" \
      || fail "the netlist edit did not apply"
    char_copy "$MURAL" --netlist "$work/cell.sp"
    judge "$lib" ;;
  patch)
    [ -f "$here/$name.patch" ] || fail "no tests/plants/$name.patch"
    case $catcher in
      values|sense)
        bin=$(/usr/bin/python3 "$root/tests/signoff/planted_build.py" "$here/$name.patch" "$work/copy" mural | tail -1) \
          || fail "the patch did not apply or the copy did not build"
        [ -x "$bin" ] || fail "planted_build.py gave no binary ($bin)"
        char_copy "$bin"
        judge "$lib" ;;
      *) exec "$here/run_code_plant.sh" "$name" "$work" "$MURAL_RUN" ;;
    esac ;;
  *) fail "kind $kind is not liberty, netlist or patch" ;;
esac
