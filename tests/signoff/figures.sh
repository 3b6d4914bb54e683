#!/bin/sh
# Usage: tests/signoff/figures.sh RUN_DIR OUT_DIR
# scripts/figures.py on a run (or the fixture of tests/cases/figures/make_fixture.py):
#  - it exits 0 and writes idvg_<f>.png and idvd_<f>.png for every flavour f found in
#    RUN_DIR/device/fitcurve_TT.tsv, and playback_hist.png; each a PNG (magic bytes) under
#    100 KB; no temporary file left behind (old PNGs in OUT_DIR are removed first);
#  - on a copy of the run without its playback files, or without fitcurve_TT.tsv, it exits
#    non-zero naming the missing file and draws nothing.
set -u
[ $# -eq 2 ] || { echo "usage: $0 RUN_DIR OUT_DIR" >&2; exit 2; }
run=$1; out=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
figures="/usr/bin/python3 $root/scripts/figures.py"
fail() { echo "FAIL: $*" >&2; exit 1; }

fit="$run/device/fitcurve_TT.tsv"
[ -f "$fit" ] || fail "no $fit"
flavours=$(awk -F'\t' 'NR == 1 {for (i = 1; i <= NF; i++) if ($i == "flavour") c = i; next}
                       c {print $c}' "$fit" | sort -u)
[ -n "$flavours" ] || fail "no flavour in $fit"

mkdir -p "$out" && rm -f "$out"/*.png "$out"/.*.tmp
$figures "$run" "$out" || fail "scripts/figures.py exits $? on $run"
for name in $(for f in $flavours; do echo "idvg_$f idvd_$f"; done) playback_hist; do
  png="$out/$name.png"
  [ -f "$png" ] || fail "$png not written"
  magic=$(head -c 8 "$png" | od -An -tx1 | tr -d ' \n')
  [ "$magic" = 89504e470d0a1a0a ] || fail "$png is not a PNG (starts $magic)"
  size=$(wc -c < "$png")
  [ "$size" -lt 102400 ] || fail "$png is $size bytes (100 KB max)"
  echo "ok: $name.png, $size bytes"
done
left=$(ls -A "$out" | grep '\.tmp$')
[ -z "$left" ] || fail "temporary files left in $out: $left"

# expect_refusal CASE PATTERN: on the copy in $tmp/run the script fails naming PATTERN, no PNG.
tmp=$(mktemp -d "${TMPDIR:-/tmp}/figures.XXXXXX") || exit 1
expect_refusal() {
  msg=$($figures "$tmp/run" "$tmp/out" 2>&1); rc=$?
  [ $rc -ne 0 ] || fail "$1: the script exits 0"
  echo "$msg" | grep -q -- "$2" || fail "$1: exit $rc but no message naming '$2': $msg"
  [ -z "$(ls "$tmp/out" 2>/dev/null)" ] || fail "$1: figures drawn anyway: $(ls "$tmp/out")"
  echo "ok: $1 -> $msg"
}
mkdir -p "$tmp/run/device" && cp "$run"/device/fitcurve_*.tsv "$tmp/run/device/" || exit 1
expect_refusal "no playback file" "playback_"
rm -f "$tmp"/run/device/* && cp "$run"/device/playback_*.tsv "$tmp/run/device/" || exit 1
expect_refusal "no fitcurve at TT" "fitcurve_TT.tsv"
rm -rf "$tmp"
echo "PASS: figures"
