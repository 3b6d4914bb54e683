#!/bin/sh
# A search with no bracket, as bad input (issue 22, item 5): OpenSTA's paths and SDC of the chain
# copied, the fresh path's clock slew edited to 80 ps on the copy. The period deck's clock then
# ramps 100 ps each way, so the shortest period it can draw (both ramps in the high phase, 400 ps)
# is far above the path's arrival plus setup: the search starts there, passes, and can step no
# lower. `mural period` must fail (exit 1) naming the path, the scenario and the search ("no
# failing offset down to"), and keep the deck it names.
#   period_no_bracket.sh <mural> <work dir> <chain run> <wire fF>
set -u
mural=$1 dir=$2 run=$3 wire=$4
rm -rf "$dir" && mkdir -p "$dir/sta" || exit 1
for f in paths.txt pipeline.sdc; do
  [ -s "$run/sta/$f" ] || { echo "no $run/sta/$f: the chain's OpenSTA run is missing"; exit 1; }
  cp "$run/sta/$f" "$dir/sta/$f" || exit 1
done
sed -i '/corner=fresh /s/slew_ps=[0-9.e+-]*/slew_ps=80/' "$dir/sta/paths.txt"
n=$(diff "$run/sta/paths.txt" "$dir/sta/paths.txt" | grep -c '^>')
[ "$n" -ge 1 ] || { echo "edit not applied: no fresh pin line with slew_ps in $dir/sta/paths.txt"; exit 1; }
out=$("$mural" period --run "$dir/run" --cache "$run/cache" --paths "$dir/sta/paths.txt" --wire-ff "$wire" 2>&1)
rc=$?
echo "$out"
[ $rc -eq 1 ] || { echo "mural period exited $rc, not 1"; exit 1; }
echo "$out" | grep -q 'failing period of r1/CLK -> r2/D, scenario fresh, d [a-z]*: search over the period P (offsets below are P in s): no failing offset down to' ||
  { echo "the error does not name the path, the scenario and the search without a bracket"; exit 1; }
deck=$(echo "$out" | sed -n 's/.*rendered deck kept at \([^ ]*\.sp\).*/\1/p' | head -1)
[ -n "$deck" ] && [ -s "$deck" ] || { echo "no kept deck named ($deck)"; exit 1; }
echo "kept: $deck"
