#!/bin/sh
# Planted fault of issue 8: setup_rising's rise_constraint and fall_constraint swapped in a
# Liberty file must be caught by the independent constraint check, by values (a table NOT MET,
# mural exiting 0: no simulator error), while the unplanted file (the control) is met at the
# same points. The Liberty is the fixture of tests/cases/constraint/make_fixture.py: the
# project's own fresh 7x7 setup/hold values (reports/constraint), the shipped header; the planted
# file is a copy of it edited by tests/plants/liberty_plant.py.
#   constraint_planted.sh <mural> <work dir> <points>
set -u
mural=$1 dir=$2 points=$3
src=$(cd "$(dirname "$0")/../.." && pwd)
shipped=$(ls "$FLOW_HOME"/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_*.lib 2>/dev/null | head -1)
[ -n "$shipped" ] || { echo "nokit: no shipped SEQ TT Liberty under \$FLOW_HOME"; exit 1; }
tsv=$src/reports/constraint/DFFHQNx1_ASAP7_75t_R_TT_fresh_7x7.tsv
rm -rf "$dir" && mkdir -p "$dir"
fail=0
/usr/bin/python3 "$src/tests/cases/constraint/make_fixture.py" "$tsv" "$shipped" "$dir/control.lib" || exit 1
/usr/bin/python3 "$src/tests/plants/liberty_plant.py" setup-rise-fall-swapped "$dir/control.lib" "$dir/planted.lib" || exit 1
for case in control planted; do
  out=$("$mural" check-constraint --run "$dir" --cell DFFHQNx1_ASAP7_75t_R --corner TT --scenario fresh --points "$points" \
        --timing-types setup_rising --lib "$dir/$case.lib" --out "$dir/$case.constraint.tsv" 2>&1)
  rc=$?
  echo "== $case (exit $rc)"; echo "$out"
  [ $rc -eq 0 ] || { echo "$case: the check did not run through (a simulator or input error is not a catch)"; fail=1; continue; }
  if [ $case = control ]; then
    echo "$out" | grep -q "NOT MET" && { echo "control: a table of the unplanted file is not met"; fail=1; }
  else
    echo "$out" | grep -q "NOT MET" || { echo "planted: the swap was not caught"; fail=1; }
  fi
done
exit $fail
