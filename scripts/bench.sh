#!/usr/bin/env bash
# make bench: CPU-seconds per characterisation point three ways, and the accuracy of the fast
# decks against the reference numerics, for each cell; the figures go to a short markdown file.
#   scripts/bench.sh MURAL RUN KIT POINTS OUT CELL...
set -euo pipefail
mural=$1 run=$2 kit=$3 points=$4 out=$5
shift 5
mkdir -p "$run"
rows=$run/rows.md acc=$run/accuracy.txt
rm -f "$rows"
: > "$acc"
for cell in "$@"; do
  "$mural" bench --run "$run" --kit "$kit" --cell "$cell" --points "$points" --out "$rows"
  "$mural" accuracy --run "$run" --kit "$kit" --cell "$cell" --points all | tee -a "$acc"
done
{
  echo "# Benchmark: CPU-seconds per characterisation point (issue 5)"
  echo
  echo "Made by \`make bench\` (BENCH_POINTS=$points) on $(date -u +%Y-%m-%d), $(nproc) cores,"
  echo "$(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ //'), $(ngspice --version 2>/dev/null | grep -m1 -o 'ngspice-[0-9]*')."
  echo "Points: the shipped 7x7 index of each arc at TT (or a seeded sample of it), the same for all three."
  echo "CPU is user + system of the child processes. (a) the spine's decks (decks/spine/), one"
  echo "\`ngspice -b\` per point; (b) the new jobs as standalone decks, one \`ngspice -b\` per job; (c) one"
  echo "\`mural\` process through its libngspice session, fixed start-up cost included. The last three"
  echo "columns are the session's own account: circuits it parsed against jobs it ran, the CPU of one"
  echo "parse (ngSpice_Circ: model card and netlist), and what parsing every job afresh would add."
  echo
  cat "$rows"
  echo
  echo "Accuracy of the fast decks against a reference run of the same point (reltol 1e-4, 0.25 ps"
  echo "maximum step), every delay and transition, bound max(0.1 ps, 0.2 %):"
  echo
  grep '^accuracy' "$acc" | sed 's/^/- /'
  # Issue 14: CPU-s per cell and scenario, and what prediction saves (scripts/bench_ageing.sh).
  if [ -n "${MURAL_MAIN_RUN:-}" ]; then "$(dirname "$0")/bench_ageing.sh" "$MURAL_MAIN_RUN"; fi
  # Issue 21: simulations per point of the constraint searches, against main's before.
  if [ -n "${MURAL_CONSTRAINT_CELLS:-}" ]; then
    echo
    /usr/bin/python3 "$(dirname "$0")/bench_constraint.py" report "$MURAL_MAIN_RUN" "$MURAL_HOME" \
      "$(dirname "$0")/../reports/constraint_search_main.tsv" $MURAL_CONSTRAINT_CELLS
  fi
} > "$out"
cat "$out"
