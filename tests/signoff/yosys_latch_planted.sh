#!/bin/sh
# Usage: tests/signoff/yosys_latch_planted.sh LIB OUTDIR
# The must-fail cases of tests/signoff/yosys_latch.sh, each made from LIB (or the control's
# netlist, or tests/cases/latch_rtl.v) by one plant; LIB itself is the control (the inside
# case of every gate) and must pass.
#   no-latch-group  DHLx1's and DLLx1's latch groups removed: read_liberty fails ("Can't resolve
#                   wire name IQ"), and map_latch.tcl alone fails too: dfflibmap has no latch
#                   cell ("... $_DLATCH_..._ ... cannot be legalized")
#   no-data-in      DLLx1's latch group without data_in: read_liberty fails naming DLLx1
#   dll-dont-use    DLLx1 marked dont_use: dfflibmap maps the $_DLATCH_N_ onto DHLx1 with an
#                   inverter on its enable (a correct netlist, proved equivalent), but not the one
#                   asked for: fails "instantiates 2 x DHLx1_ASAP7_75t_R, not 1"
#   swapped         the control's mapped netlist with DHLx1 and DLLx1 exchanged: yosys/equiv_seq.tcl
#                   must not prove it ("unproven $equiv")
#   sdfh-si         SDFHx2's next_state with SI's polarity flipped, (!D * !SE) + (!D * SI) + (SE * SI):
#                   fails "SDFHx2_ASAP7_75t_R ... not proven equivalent"
#   warning         tests/cases/latch_rtl.v with one more output, undriven: Yosys warns "Wire
#                   latch_rtl.\z is used but has no driver", the map step must fail on it
# Each plant is checked to have applied.
set -u
[ $# -eq 2 ] || { echo "usage: $0 LIB OUTDIR" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
lib=$1; out=$2
[ -f "$lib" ] || { echo "FAIL: Liberty '$lib' not found" >&2; exit 1; }
rm -rf "$out" && mkdir -p "$out" || exit 1
export TMPDIR=${TMPDIR:-/tmp}
fails=0
latch='^[ \t]*latch[ \t]*\('

caught() { # caught NAME RC LOG PATTERN
  if [ "$2" -ne 0 ] && grep -q -- "$4" "$3"; then echo "caught $1: $(grep -m1 -- "$4" "$3")"
  else echo "MISSED $1: exit $2, no line matching '$4' (log $3)"; fails=$((fails + 1)); fi
}
plant() { # plant NAME: a wrapper run on OUTDIR/NAME.lib that must fail with PATTERN
  "$here/yosys_latch.sh" "$out/$1.lib" "$out/$1" > "$out/$1.log" 2>&1
  caught "$1" $? "$out/$1.log" "$2"
}
applied() { cmp -s "$1" "$2" && { echo "FAIL: plant not applied: $2 is $1"; exit 1; }; return 0; }

"$here/yosys_latch.sh" "$lib" "$out/control" > "$out/control.log" 2>&1 \
  || { cat "$out/control.log"; echo "FAIL: yosys_latch_planted: the control fails, so no plant can be judged"; exit 1; }
echo "control: $(tail -1 "$out/control.log")"

awk -v cell=DHLx1_ASAP7_75t_R -v group="$latch" -f "$here/lib_plant.awk" "$lib" 2>/dev/null \
  | awk -v cell=DLLx1_ASAP7_75t_R -v group="$latch" -f "$here/lib_plant.awk" > "$out/no-latch-group.lib" 2>/dev/null \
  || { echo "FAIL: plant no-latch-group not applied"; exit 1; }
[ "$(grep -cE "$latch" "$out/no-latch-group.lib")" -eq "$(($(grep -cE "$latch" "$lib") - 2))" ] \
  || { echo "FAIL: plant no-latch-group did not remove two latch groups"; exit 1; }
plant no-latch-group "Can't resolve wire name IQ"
MURAL_LIB=$out/no-latch-group.lib MURAL_OUT=$out/no-latch-group-map.v \
  yosys -q -l "$out/no-latch-group-map.log" -c "$root/yosys/map_latch.tcl" >/dev/null 2>&1
caught no-latch-group-map $? "$out/no-latch-group-map.log" 'DLATCH.*cannot be legalized'

awk -v cell=DLLx1_ASAP7_75t_R -v group="$latch" -v from='data_in[ \t]*:[ \t]*"D"[ \t]*;' -v to='' \
  -f "$here/lib_plant.awk" "$lib" > "$out/no-data-in.lib" 2>/dev/null || { echo "FAIL: plant no-data-in not applied"; exit 1; }
plant no-data-in 'Latch cell DLLx1_ASAP7_75t_R has no data_in'

sed '/^[ \t]*cell[ \t]*(DLLx1_ASAP7_75t_R)[ \t]*{/a\    dont_use : true;' "$lib" > "$out/dll-dont-use.lib"
applied "$lib" "$out/dll-dont-use.lib"
plant dll-dont-use 'instantiates 2 x DHLx1_ASAP7_75t_R, not 1'

sed -e 's/DHLx1_ASAP7_75t_R/MURAL_SWAP_/' -e 's/DLLx1_ASAP7_75t_R/DHLx1_ASAP7_75t_R/' -e 's/MURAL_SWAP_/DLLx1_ASAP7_75t_R/' \
  "$out/control/latch_mapped.v" > "$out/swapped.v"
applied "$out/control/latch_mapped.v" "$out/swapped.v"
MURAL_LIB=$lib MURAL_GOLD=$root/tests/cases/latch_rtl.v MURAL_GATE=$out/swapped.v MURAL_TOP=latch_rtl \
  yosys -q -l "$out/swapped.log" -c "$root/yosys/equiv_seq.tcl" >/dev/null 2>&1
caught swapped $? "$out/swapped.log" 'unproven \$equiv cells'

case " ${MURAL_CELLS:-SDFHx2_ASAP7_75t_R} " in
  *" SDFHx2_ASAP7_75t_R "*)
    sed 's/next_state : "(!D \* !SE) + (!D \* !SI) + (SE \* !SI)"/next_state : "(!D * !SE) + (!D * SI) + (SE * SI)"/' "$lib" > "$out/sdfh-si.lib"
    applied "$lib" "$out/sdfh-si.lib"
    plant sdfh-si 'SDFHx2_ASAP7_75t_R (tests/cases/sdfh_cell.v) not proven equivalent';;
  *) echo "note: sdfh-si not planted: SDFHx2_ASAP7_75t_R is not in the sample's library";;
esac

sed -e 's/^module latch_rtl (en, a, b, c, p, y);/module latch_rtl (en, a, b, c, p, y, z);/' -e 's/^  output y;/  output y;\n  output z;/' \
  "$root/tests/cases/latch_rtl.v" > "$out/warning.v"
[ "$(diff "$root/tests/cases/latch_rtl.v" "$out/warning.v" | grep -c '^>')" -eq 2 ] || { echo "FAIL: plant warning not applied"; exit 1; }
MURAL_RTL=$out/warning.v "$here/yosys_latch.sh" "$lib" "$out/warning" > "$out/warning.log" 2>&1
caught warning $? "$out/warning.log" 'Warning: Wire latch_rtl.\\z is used but has no driver'

[ $fails -eq 0 ] || { echo "FAIL: yosys_latch_planted: $fails plant(s) missed"; exit 1; }
echo "PASS: yosys_latch_planted (the control passes, every plant caught)"
