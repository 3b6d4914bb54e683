#!/bin/sh
# Usage: tests/signoff/sdf_spef.sh LIBDIR OUTDIR SPEF [SDC]
# Issue 8, item 7: for each scenario library LIBDIR/mural_<home corner>_<s>.lib, sta/sdf_spef.tcl
#   measure   reads the library and tests/cases/pipeline.v, the SDC (default
#             LIBDIR/../sta/pipeline.sdc, as sta_lifetime.sh wrote it) without its set_load, the
#             project's SPEF (mural spef), and reports the worst r1/CLK -> r2/D arrival and the
#             worst reg-to-reg arrival; writes OUTDIR/pipeline_<s>.sdf; then applies the SDC's
#             set_load and reports the same two arrivals;
#   readback  in a fresh sta, the same design reads that SDF back and reports them again.
# Fails on: sta failing, any Warning/Error line in a log, a missing output, a SPEF whose nets
# or values are not the SDC's set_load, an SDF leaving a delay arc unannotated, and an arrival
# with SPEF (or from the SDF) more than TOL_PS = 0.01 ps from the one with set_load.
# TOL_PS: arrivals are OpenSTA floats printed to 0.001 ps; with the same capacitances the two
# runs do the same arithmetic, so they agree to float rounding (~1e-5 ps at 200 ps) plus the
# last printed digit, and the SDF adds its 4-decimal rounding per arc (<= 6 arcs x 5e-5 ps).
# 0.01 ps is ten printed digits; 1 fF more on one net moves the arrival by ps (planted case,
# tests/signoff/sdf_spef_planted.sh).
set -u
[ $# -ge 3 ] && [ $# -le 4 ] || { echo "usage: $0 LIBDIR OUTDIR SPEF [SDC]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
libdir=$1; out=$2; spef=$3; sdc=${4:-$1/../sta/pipeline.sdc}
TOL_PS=0.01
mkdir -p "$out" || exit 1
fails=0
fail() { echo "FAIL: $*" >&2; fails=$((fails + 1)); }
[ -s "$spef" ] || { echo "FAIL: SPEF $spef missing or empty" >&2; exit 1; }
[ -s "$sdc" ] || { echo "FAIL: SDC $sdc missing or empty" >&2; exit 1; }

# The home corner and its scenarios: rows of the catalogue (MURAL defaults to build/mural).
mural=${MURAL:-$root/build/mural}
corner=$("$mural" list --what corners | head -1) && scenarios=$("$mural" list --what scenarios --corner "$corner" --sample "${MURAL_SAMPLE:-all}") ||
  { echo "FAIL: mural list" >&2; exit 1; }

# run_sta MODE SCENARIO: runs sta/sdf_spef.tcl, log in OUTDIR/sdf_spef_<mode>_<s>.log
run_sta() {
  tcl=$out/run_$1_$2.tcl; log=$out/sdf_spef_$1_$2.log
  cat > "$tcl" <<TCL
set ::mode $1
set ::lib {$libdir/mural_${corner}_$2.lib}
set ::scenario $2
set ::outdir {$out}
set ::sdc {$sdc}
set ::spef {$spef}
source {$root/sta/sdf_spef.tcl}
TCL
  ${STA:-sta} -no_init -no_splash -exit "$tcl" > "$log" 2>&1
  rc=$?
  nwarn=$(grep -c '^Warning' "$log"); nerr=$(grep -c '^Error' "$log")
  if [ $rc -ne 0 ] || [ "$nwarn" -ne 0 ] || [ "$nerr" -ne 0 ]; then
    grep '^Warning\|^Error' "$log" >&2
    fail "$2 $1: sta exit $rc, $nwarn warnings, $nerr errors (log $log)"
    return 1
  fi
}
# field NAME LINE: value of NAME=... in LINE
field() { echo "$2" | tr ' ' '\n' | sed -n "s/^$1=//p"; }
# near A B: |A - B| <= TOL_PS
near() { awk -v a="$1" -v b="$2" -v t=$TOL_PS 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && b != "" && d <= t) }'; }

printf '%-8s %12s %12s %12s   %12s %12s %12s  %s\n' scenario r2_load_ps r2_spef_ps r2_sdf_ps worst_load_ps worst_spef_ps worst_sdf_ps end
for s in $scenarios; do
  run_sta measure $s || continue
  log=$out/sdf_spef_measure_$s.log
  grep -q '^spef_check ok' "$log" || fail "$s: $(grep '^spef_check' "$log" || echo 'no spef_check line')"
  m=$(grep "^sdf_spef scenario=$s " "$log")
  [ -n "$m" ] || { fail "$s: no sdf_spef line in $log"; continue; }
  [ -s "$out/pipeline_$s.sdf" ] || { fail "$s: $out/pipeline_$s.sdf missing or empty"; continue; }
  lr2=$(field load_r2_ps "$m"); sr2=$(field spef_r2_ps "$m")
  lw=$(field load_worst_ps "$m"); sw=$(field spef_worst_ps "$m")
  le=$(field load_worst_end "$m"); se=$(field spef_worst_end "$m")
  near "$sr2" "$lr2" || fail "$s: r1/CLK->r2/D arrival with SPEF $sr2 ps, with set_load $lr2 ps: differ by more than $TOL_PS ps"
  near "$sw" "$lw" || fail "$s: worst reg-to-reg arrival with SPEF $sw ps ($se), with set_load $lw ps ($le): differ by more than $TOL_PS ps"
  [ "$se" = "$le" ] || fail "$s: worst endpoint $se with SPEF, $le with set_load"
  dr2=-; dw=-
  if run_sta readback $s; then
    b=$(grep "^sdf_back scenario=$s " "$out/sdf_spef_readback_$s.log")
    if [ -z "$b" ]; then fail "$s: no sdf_back line"; else
      dr2=$(field sdf_r2_ps "$b"); dw=$(field sdf_worst_ps "$b")
      [ "$(field unannotated_arcs "$b")" = 0 ] || fail "$s: SDF leaves $(field unannotated_arcs "$b") delay arcs unannotated"
      near "$dr2" "$lr2" || fail "$s: r1/CLK->r2/D arrival from the SDF $dr2 ps, with set_load $lr2 ps: differ by more than $TOL_PS ps"
      near "$dw" "$lw" || fail "$s: worst arrival from the SDF $dw ps, with set_load $lw ps: differ by more than $TOL_PS ps"
    fi
  fi
  printf '%-8s %12s %12s %12s   %12s %12s %12s  %s\n' $s "$lr2" "$sr2" "$dr2" "$lw" "$sw" "$dw" "$le"
done
if [ $fails -ne 0 ]; then echo "FAIL: sdf_spef ($fails failures, logs in $out)"; exit 1; fi
echo "PASS: sdf_spef (SPEF $spef, SDC $sdc, tolerance $TOL_PS ps)"
