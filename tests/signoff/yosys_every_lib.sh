#!/bin/sh
# Usage: tests/signoff/yosys_every_lib.sh MURAL RUN SAMPLE
# Sign-off b over every merged library of the catalogue's rows (mural list --what libsets):
# each one maps the pipeline (tests/signoff/yosys_map.sh: clean log, only its own cells, proved
# equivalent); a library without a flop, which could only be read, fails.
set -u
[ $# -eq 3 ] || { echo "usage: $0 MURAL RUN SAMPLE" >&2; exit 2; }
mural=$1; run=$2; sample=$3
here=$(cd "$(dirname "$0")" && pwd)
export TMPDIR=${TMPDIR:-/tmp}
sets=$("$mural" list --what libsets --sample "$sample") || exit 1
mapped=0
for s in $sets; do
  c=${s%%:*}; sc=${s#*:}
  lib=$run/lib/mural_${c}_${sc}.lib; out=$run/yosys/${c}_${sc}
  [ -f "$lib" ] || { echo "FAIL: $lib missing (row $s)" >&2; exit 1; }
  grep -q '^[[:space:]]*ff[[:space:]]*(' "$lib" || { echo "FAIL: $lib holds no flop: the pipeline cannot be mapped onto it (row $s)" >&2; exit 1; }
  "$here/yosys_map.sh" "$lib" "$out" || exit 1
  mapped=$((mapped + 1))
done
echo "PASS: yosys: $mapped libraries mapped the pipeline, every one of the sample's"
[ $mapped -gt 0 ]
