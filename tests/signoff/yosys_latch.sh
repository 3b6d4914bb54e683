#!/bin/sh
# Usage: tests/signoff/yosys_latch.sh LIB OUTDIR
# Yosys and the latch and scan cells of a written Liberty (DHLx1, DLLx1, SDFHx2). Fails unless:
#   read     `read_liberty -lib LIB` and `read_liberty LIB` (every cell modelled from its
#            function, ff and latch groups, no -ignore_miss_func) run with no Warning/Error
#            line, and LIB defines DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R and SDFHx2_ASAP7_75t_R;
#   map      yosys/map_latch.tcl maps tests/cases/latch_rtl.v onto LIB: yosys exits 0 with no
#            Warning/Error line, and the netlist has exactly one DHLx1 (dfflibmap's cell for the
#            $_DLATCH_P_) and one DLLx1 (for the $_DLATCH_N_), no generic ($) cell and only cells
#            defined in LIB (dfflibmap's "mapped <n> $_DLATCH_P_ cells to ..." lines are printed);
#   equiv    the mapped netlist is proved equivalent to tests/cases/latch_rtl.v (yosys/
#            equiv_seq.tcl: the cells as LIB defines them, latches compared under one model);
#   scan     one SDFHx2 instance (tests/cases/sdfh_cell.v) is proved equivalent to the scan flop
#            RTL tests/cases/sdfh_rtl.v, QN <= !(SE ? SI : D) on CLK rising: LIB's ff group of
#            SDFHx2 says what the cell does.
# Env: MURAL_CELLS, the cells the run's sample built into LIB (default: all three); the scan part
# runs when SDFHx2_ASAP7_75t_R is among them (CI's sample does not build it: make does).
# MURAL_RTL, the latch RTL (default tests/cases/latch_rtl.v, module latch_rtl; the planted
# cases give one with an undriven output, whose warning must fail the map step).
# Writes OUTDIR/{read_lib.log,read_full.log,latch_mapped.v,yosys_latch_map.log,
# yosys_latch_equiv.log,yosys_sdfh_equiv.log}.
set -u
[ $# -eq 2 ] || { echo "usage: $0 LIB OUTDIR" >&2; exit 2; }
lib=$1; out=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
[ -f "$lib" ] || { echo "FAIL: Liberty '$lib' not found" >&2; exit 1; }
mkdir -p "$out" || exit 1
net=$out/latch_mapped.v; log=$out/yosys_latch_map.log
rtl=${MURAL_RTL:-$root/tests/cases/latch_rtl.v}
export TMPDIR=${TMPDIR:-/tmp}
fail() { echo "FAIL: yosys_latch: $*" >&2; exit 1; }
# clean LOG WHAT: no line of LOG mentions a warning or an error
clean() {
  bad=$(grep -iE 'warning|error' "$1")
  [ -z "$bad" ] || { echo "$bad" >&2; fail "$2: $(echo "$bad" | wc -l) warning/error lines in $1"; }
}

# read
libcells=$(sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"\{0,1\}\([^)" ]*\)"\{0,1\}[[:space:]]*).*/\1/p' "$lib" | sort -u)
want=${MURAL_CELLS:-DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R SDFHx2_ASAP7_75t_R}
scan=0
for c in DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R SDFHx2_ASAP7_75t_R; do
  case " $want " in *" $c "*) ;; *) echo "note: $c is not in the sample's library (MURAL_CELLS)"; continue;; esac
  echo "$libcells" | grep -qxF "$c" || fail "$lib defines no cell $c"
  [ "$c" = SDFHx2_ASAP7_75t_R ] && scan=1
done
case " $want " in *" DHLx1_ASAP7_75t_R "*) ;; *) fail "the sample's library must hold DHLx1_ASAP7_75t_R";; esac
case " $want " in *" DLLx1_ASAP7_75t_R "*) ;; *) fail "the sample's library must hold DLLx1_ASAP7_75t_R";; esac
yosys -q -l "$out/read_lib.log" -p "read_liberty -lib $lib" >/dev/null 2>&1 \
  || { grep '^ERROR' "$out/read_lib.log" >&2; fail "read_liberty -lib $lib failed, see $out/read_lib.log"; }
clean "$out/read_lib.log" "read_liberty -lib"
yosys -q -l "$out/read_full.log" -p "read_liberty $lib" >/dev/null 2>&1 \
  || { grep '^ERROR' "$out/read_full.log" >&2; fail "read_liberty $lib failed, see $out/read_full.log"; }
clean "$out/read_full.log" "read_liberty"
echo "ok: read_liberty -lib and read_liberty read $(basename "$lib") clean ($(echo "$libcells" | wc -l) cells, DHLx1 and DLLx1$( [ $scan -eq 1 ] && echo ' and SDFHx2') among them)"

# map
MURAL_LIB=$lib MURAL_RTL=$rtl MURAL_OUT=$net yosys -q -l "$log" -c "$root/yosys/map_latch.tcl" >/dev/null 2>&1 \
  || { grep '^ERROR' "$log" >&2; fail "yosys map_latch.tcl failed, see $log"; }
clean "$log" "map_latch.tcl"
echo "ok: yosys map_latch.tcl ran clean (no warning/error line in $log)"
# what dfflibmap did, for the log ("  mapped <n> $_DLATCH_P_ cells to \DHLx1_ASAP7_75t_R cells.")
grep '^ *mapped [0-9]* \$_' "$log" | sed 's/^ */dfflibmap: /'
# instance lines of write_verilog: "  <celltype> <instname> ("
used=$(awk '$1 !~ /^(module|input|output|wire|assign|endmodule|\/\*)/ && $3 == "(" {print $1}' "$net" | sort | uniq -c)
[ -n "$used" ] || fail "no cell instances in $net"
echo "$used" | while read -r n cell; do
  case $cell in *'$'*) echo "FAIL: yosys_latch: $n x generic cell $cell in $net" >&2; exit 1;; esac
  if echo "$libcells" | grep -qxF "$cell"; then echo "ok: $n x $cell (defined in $(basename "$lib"))"
  else echo "FAIL: yosys_latch: $n x $cell not defined in $lib" >&2; exit 1; fi
done || fail "mapped netlist $net has cells that are not LIB's"
for c in DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R; do
  n=$(echo "$used" | awk -v c="$c" '$2 == c {print $1}')
  [ "${n:-0}" -eq 1 ] || fail "$net instantiates ${n:-0} x $c, not 1"
done
echo "ok: one DHLx1_ASAP7_75t_R and one DLLx1_ASAP7_75t_R in $net"

# equiv
MURAL_LIB=$lib MURAL_GOLD=$rtl MURAL_GATE=$net MURAL_TOP=latch_rtl \
  yosys -q -l "$out/yosys_latch_equiv.log" -c "$root/yosys/equiv_seq.tcl" >/dev/null 2>&1 \
  || fail "mapped netlist not proven equivalent to $rtl, see $out/yosys_latch_equiv.log"
clean "$out/yosys_latch_equiv.log" "latch equivalence"
echo "ok: $net equivalent to $rtl"

# scan
if [ $scan -eq 0 ]; then echo "PASS: yosys_latch $lib (no SDFHx2 in this sample)"; exit 0; fi
MURAL_LIB=$lib MURAL_GOLD=$root/tests/cases/sdfh_rtl.v MURAL_GATE=$root/tests/cases/sdfh_cell.v MURAL_TOP=sdfh \
  yosys -q -l "$out/yosys_sdfh_equiv.log" -c "$root/yosys/equiv_seq.tcl" >/dev/null 2>&1 \
  || fail "SDFHx2_ASAP7_75t_R (tests/cases/sdfh_cell.v) not proven equivalent to tests/cases/sdfh_rtl.v, see $out/yosys_sdfh_equiv.log"
clean "$out/yosys_sdfh_equiv.log" "scan flop equivalence"
echo "ok: SDFHx2_ASAP7_75t_R as $(basename "$lib") defines it is QN <= !(SE ? SI : D) (tests/cases/sdfh_rtl.v)"
echo "PASS: yosys_latch $lib"
