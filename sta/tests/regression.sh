#!/bin/sh
# OpenSTA-style self-test of sta/lifetime.tcl and sta/latch_borrow.tcl: run each sta/tests/<test>.tcl with
# sta and diff its log against <test>.ok.  Usage: sta/tests/regression.sh [-update]
# The synthetic libraries (synth_libs.tcl) make stage 2 (r1 -> x2_* -> r3/D) the worst
# path and stage 1 (r1 -> u1_* -> r2/D) the transistor-level check path, so the goldens
# show both: the lifetime from the worst path, the pin lines from the path to r2/D.
# The libraries come in three ageing conditions (WC, Nom, BC at 1 month, 1 year, 10 years,
# common.tcl), so every test reports one lifetime per condition: by default WC crosses the
# guard band between 1 month and 1 year, Nom between 1 and 10 years, BC never (beyond 10 years).
# lifetime_setup: setup and hold arcs, hold met at every age; lifetime_hold_violation: a hold
# requirement that outgrows the short path (violated from the first month on); lifetime_nosetup:
# no constraint arcs (set_max_delay, hold unchecked); lifetime_guard_inside / _past: BC's
# 10-year D 0.010 ps below / above 1.15 x fresh (beyond 10 years / just under 10 years);
# lifetime_ci_sample: the CI sample's rows (fresh, wc_10y, bc_1y), interpolated from fresh.
# latch_borrow (sta/latch_borrow.tcl on a synthetic latch library, latch_common.tcl): both
# latches borrow at the default period; latch_borrow_inside / _past: the period 0.02 ps below /
# above twice the arrival at l2/D, so l2 borrows 0.010 ps (PASS) / nothing (FAIL lines).
# A test fails on any difference, and also when sta exits non-zero (a crash leaves a
# truncated log that -update must not take as the new golden).
set -u
here=$(cd "$(dirname "$0")" && pwd)
tmp=$(mktemp -d "${TMPDIR:-/tmp}/mural_sta_tests.XXXXXX") || exit 1
export MURAL_TEST_TMP=$tmp
fails=0
for t in lifetime_setup lifetime_nosetup lifetime_hold_violation lifetime_guard_inside lifetime_guard_past \
         lifetime_ci_sample latch_borrow latch_borrow_inside latch_borrow_past; do
  ${STA:-sta} -no_init -no_splash -exit "$here/$t.tcl" > "$tmp/$t.raw" 2>&1
  rc=$?
  # drop the line naming the temp output dir
  grep -v '^lifetime.tcl: period' "$tmp/$t.raw" > "$tmp/$t.log"
  if [ $rc -ne 0 ]; then
    tail -5 "$tmp/$t.raw"; echo "FAIL $t (sta exit $rc)"; fails=$((fails + 1))
  elif grep -q '^Warning\|^Error' "$tmp/$t.raw"; then
    grep '^Warning\|^Error' "$tmp/$t.raw"; echo "FAIL $t (warning or error in the sta log)"; fails=$((fails + 1))
  elif [ "${1:-}" = "-update" ]; then cp "$tmp/$t.log" "$here/$t.ok"; echo "updated $t.ok"
  elif diff -u "$here/$t.ok" "$tmp/$t.log"; then echo "pass $t"
  else echo "FAIL $t"; fails=$((fails + 1)); fi
done
rm -rf "$tmp"
[ $fails -eq 0 ]
