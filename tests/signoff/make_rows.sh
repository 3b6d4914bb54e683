#!/bin/bash
# Usage: tests/signoff/make_rows.sh MURAL RUN WORKDIR SAMPLE
# Issue 26, item 4: make follows MURAL_CATALOGUE for its rows and its dependencies, and a changed
# row rebuilds what depends on it and nothing else. A dry run (make -n, nothing characterised) on
# a copy of the run folder RUN (without its cache) against a throwaway catalogue copy:
#  0. the copy's files all given one time after the binary's, then make -n chain: no mural
#     logic, stress, char, check or check-constraint is due (the baseline);
#  1. a comment added to the catalogue copy: the rows file is rewritten, no stamp changes, and
#     still none of them is due;
#  2. NOR2xp33_ASAP7_75t_R's function written "!(B + A)" (its row's text changes, not its
#     logic): mural logic, stress, char, check of that cell are due (each of its builds in the
#     sample), and of no other cell; the merged libraries holding it follow.
# MAKE=true: the rows file's recipe first builds the binary ($(MAKE) build); the test's binary is
# built, and the dry run must not build another.
set -u
[ $# -eq 4 ] || { echo "usage: $0 MURAL RUN WORKDIR SAMPLE" >&2; exit 2; }
mural=$1; chain=$2; work=$3; sample=$4
src=$(cd "$(dirname "$0")/../.." && pwd)
fail() { echo "FAIL: $*" >&2; exit 1; }
cell=NOR2xp33_ASAP7_75t_R
rm -rf "$work"; mkdir -p "$work/run" "$work/build" || exit 1
[ -d "$chain/char" ] || fail "the chain's run $chain has no char folder (make chain first)"
tar --exclude=./cache -C "$chain" -cf - . | tar -C "$work/run" -xf - || fail "copy of $chain"
cp "$src/cells/catalogue.lib" "$work/catalogue.lib" || exit 1
dry() {  # dry LOG: make -n chain on the copy against the catalogue copy
  make -n -C "$src" MAKE=true RUN="$work/run" BUILD="$work/build" MURAL="$mural" MURAL_CATALOGUE="$work/catalogue.lib" \
    SAMPLE="$sample" CI="$([ "$sample" = ci ] && echo 1)" chain > "$1" 2>&1 || { cat "$1"; fail "make -n failed ($1)"; }
}
# The commands of one cell's outputs a dry run lists: "logic|stress|char|check|check-constraint CELL".
cells_due() { grep -oE "$mural (logic|stress|char|check|check-constraint) .*--cell [A-Za-z0-9_]+" "$1" |
              sed -E "s|^$mural ([a-z-]+) .*--cell ([A-Za-z0-9_]+)$|\1 \2|" | sort | uniq -c; }

dry "$work/setup.log"  # writes the rows file and the stamps ($work/run/rows)
[ -s "$work/run/rows/cell_$cell.row" ] || fail "no stamp $work/run/rows/cell_$cell.row"
grep -q -- "--rows $work/run/rows" "$work/setup.log" || fail "the rows file was not written from the catalogue copy"
# The baseline: every file of the copy at one time after the binary's (a run of this binary).
sleep 1; find "$work/run" -exec touch -d "@$(date +%s)" {} + ; sleep 1
dry "$work/base.log"
due=$(cells_due "$work/base.log")
[ -z "$due" ] || { cat "$work/base.log"; fail "baseline: outputs due before any change: $due"; }
echo "0. baseline: make -n lists no logic, stress, char or check ($(grep -c . "$work/base.log") lines)"

printf '/* a comment: no row changes */\n' >> "$work/catalogue.lib"
stamps=$(cd "$work/run/rows" && ls -l --time-style=+%s.%N)
dry "$work/comment.log"
grep -q -- "--rows $work/run/rows" "$work/comment.log" || fail "comment: the rows file was not rewritten"
[ "$(cd "$work/run/rows" && ls -l --time-style=+%s.%N)" = "$stamps" ] || fail "comment: a stamp changed"
due=$(cells_due "$work/comment.log")
[ -z "$due" ] || fail "comment: outputs due after a comment: $due"
echo "1. a comment: the rows file rewritten, no stamp changed, no logic, stress, char or check due"

sed -i "/cell ($cell)/,/^  }/s/function : \"!(A + B)\"/function : \"!(B + A)\"/" "$work/catalogue.lib"
grep -q 'function : "!(B + A)"' "$work/catalogue.lib" || fail "the row edit did not apply"
dry "$work/row.log"
due=$(cells_due "$work/row.log")
echo "2. $cell's row changed: make -n lists"
echo "$due"
other=$(echo "$due" | awk -v c=$cell '$3 != c')
[ -z "$other" ] || fail "a changed row of $cell makes other cells' outputs due: $other"
builds=$(MURAL_CATALOGUE="$work/catalogue.lib" "$mural" list --what builds --sample "$sample" | grep -c "^$cell:")
corners=$(MURAL_CATALOGUE="$work/catalogue.lib" "$mural" list --what cellcorners --sample "$sample" | grep -c "^$cell:")
aged=$(MURAL_CATALOGUE="$work/catalogue.lib" "$mural" list --what builds --sample "$sample" | grep "^$cell:" | grep -vc ":fresh$")
for want in "logic:$corners" "char:$builds" "check:$builds" "stress:$([ "$aged" -gt 0 ] && echo "$corners" || echo 0)"; do
  c=${want%%:*}; n=${want#*:}
  got=$(echo "$due" | awk -v c=$c '$2 == c { print $1 }'); got=${got:-0}
  [ "$got" -eq "$n" ] || fail "mural $c of $cell due $got time(s), want $n (one per build or corner)"
done
merges=$(grep -c "$mural merge " "$work/row.log")
echo "   and $merges merge(s) of the libraries holding it, then what reads them:"
grep -oE "$mural [a-z-]+" "$work/row.log" | sed "s|$mural |mural |" | sort | uniq -c
echo "PASS: make follows the catalogue copy, and a changed row rebuilds its cell's outputs only"
