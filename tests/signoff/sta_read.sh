#!/bin/sh
# Usage: tests/signoff/sta_read.sh LIB...
# OpenSTA reads every LIB (sta/read_libs.tcl, one corner per library) and links
# tests/cases/pipeline.v.  Fails if sta fails or its log has any Warning/Error line.
# Env: STA (default sta), MURAL_STA_LOG (default: a temp file, kept on failure).
set -u
[ $# -ge 1 ] || { echo "usage: $0 LIB..." >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
tmp=$(mktemp -d "${TMPDIR:-/tmp}/sta_read.XXXXXX") || exit 1
log=${MURAL_STA_LOG:-$tmp/sta_read.log}
{
  printf 'set ::libs [list'
  for l in "$@"; do printf ' {%s}' "$l"; done
  printf ']\nsource {%s/sta/read_libs.tcl}\n' "$root"
} > "$tmp/run.tcl"

${STA:-sta} -no_init -no_splash -exit "$tmp/run.tcl" > "$log" 2>&1
rc=$?
nwarn=$(grep -c '^Warning' "$log")
nerr=$(grep -c '^Error' "$log")
grep '^liberty \|^linked ' "$log"
echo "sta_read: $# libraries, $nwarn warnings, $nerr errors, sta exit $rc"
if [ $rc -ne 0 ] || [ "$nwarn" -ne 0 ] || [ "$nerr" -ne 0 ]; then
  grep '^Warning\|^Error' "$log" >&2
  echo "FAIL: sta_read (log: $log)" >&2
  exit 1
fi
rm -rf "$tmp"
echo "PASS: sta_read"
