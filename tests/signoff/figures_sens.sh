#!/bin/sh
# Usage: tests/signoff/figures_sens.sh RUN_DIR OUT_DIR
# scripts/figures.py --sens on a run holding RUN_DIR/sens/<cell>_TT.tsv (or tests/cases):
# it exits 0 and writes sens_hist.png, a PNG under 100 KB; on a run without a mural sens
# result it exits non-zero naming what is missing and draws nothing.
set -u
[ $# -eq 2 ] || { echo "usage: $0 RUN_DIR OUT_DIR" >&2; exit 2; }
run=$1; out=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
figures="/usr/bin/python3 $root/scripts/figures.py --sens"
fail() { echo "FAIL: $*" >&2; exit 1; }
mkdir -p "$out" && rm -f "$out"/sens_hist.png "$out"/.*.tmp
$figures "$run" "$out" || fail "scripts/figures.py --sens exits $? on $run"
png="$out/sens_hist.png"
[ -f "$png" ] || fail "$png not written"
magic=$(head -c 8 "$png" | od -An -tx1 | tr -d ' \n')
[ "$magic" = 89504e470d0a1a0a ] || fail "$png is not a PNG (starts $magic)"
size=$(wc -c < "$png")
[ "$size" -lt 102400 ] || fail "$png is $size bytes (100 KB max)"
echo "ok: sens_hist.png, $size bytes"
tmp=$(mktemp -d "${TMPDIR:-/tmp}/figures_sens.XXXXXX") || exit 1
mkdir -p "$tmp/run/sens"
msg=$($figures "$tmp/run" "$tmp/out" 2>&1); rc=$?
[ $rc -ne 0 ] || fail "no sens result: the script exits 0"
echo "$msg" | grep -q "no mural sens result" || fail "no sens result: exit $rc but: $msg"
[ -z "$(ls "$tmp/out" 2>/dev/null)" ] || fail "no sens result: figures drawn anyway"
echo "ok: refuses a run without a sens result -> $msg"
rm -rf "$tmp"
echo "PASS: figures_sens"
