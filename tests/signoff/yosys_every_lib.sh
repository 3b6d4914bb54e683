#!/bin/sh
# Usage: tests/signoff/yosys_every_lib.sh MURAL RUN SAMPLE
# Sign-off b over every merged library of the catalogue's rows (mural list --what libsets):
# a library holding a flop maps the pipeline (tests/signoff/yosys_map.sh: clean log, only its
# own cells, proved equivalent); one without (the CI sample's FF/SS libraries hold the
# combinational cells alone) must still be read by `read_liberty -lib` with no warning.
set -u
[ $# -eq 3 ] || { echo "usage: $0 MURAL RUN SAMPLE" >&2; exit 2; }
mural=$1; run=$2; sample=$3
here=$(cd "$(dirname "$0")" && pwd)
export TMPDIR=${TMPDIR:-/tmp}
sets=$("$mural" list --what libsets --sample "$sample") || exit 1
mapped=0; read_only=0
for s in $sets; do
  c=${s%%:*}; sc=${s#*:}
  lib=$run/lib/mural_${c}_${sc}.lib; out=$run/yosys/${c}_${sc}
  [ -f "$lib" ] || { echo "FAIL: $lib missing (row $s)" >&2; exit 1; }
  if grep -q '^[[:space:]]*ff[[:space:]]*(' "$lib"; then
    "$here/yosys_map.sh" "$lib" "$out" || exit 1
    mapped=$((mapped + 1))
  else
    mkdir -p "$out"
    yosys -q -l "$out/read.log" -p "read_liberty -lib $lib" >/dev/null 2>&1 || { echo "FAIL: yosys cannot read $lib" >&2; exit 1; }
    if grep -iqE 'warning|error' "$out/read.log"; then grep -iE 'warning|error' "$out/read.log" >&2; echo "FAIL: $lib" >&2; exit 1; fi
    echo "ok: $lib (no flop: read_liberty -lib clean)"
    read_only=$((read_only + 1))
  fi
done
echo "PASS: yosys: $mapped libraries mapped the pipeline, $read_only read clean"
[ $mapped -gt 0 ]
