#!/bin/sh
# OpenSTA-style self-test of sta/lifetime.tcl: run each sta/tests/<test>.tcl with
# sta and diff its log against <test>.ok.  Usage: sta/tests/regression.sh [-update]
set -u
here=$(cd "$(dirname "$0")" && pwd)
tmp=$(mktemp -d "${TMPDIR:-/tmp}/mural_sta_tests.XXXXXX") || exit 1
export MURAL_TEST_TMP=$tmp
fails=0
for t in lifetime_setup lifetime_nosetup; do
  # drop the banner and the line naming the temp output dir
  ${STA:-sta} -no_init -no_splash -exit "$here/$t.tcl" 2>&1 | grep -v '^lifetime.tcl: period' > "$tmp/$t.log"
  if [ "${1:-}" = "-update" ]; then cp "$tmp/$t.log" "$here/$t.ok"; echo "updated $t.ok"
  elif diff -u "$here/$t.ok" "$tmp/$t.log"; then echo "pass $t"
  else echo "FAIL $t"; fails=$((fails + 1)); fi
done
rm -rf "$tmp"
[ $fails -eq 0 ]
