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
  # Issue 14: CPU-s per cell and scenario of the main run's characterisation (mural char writes
  # run/char/<cell>_<corner>_<scenario>.cost.tsv), and what predicting the aged values from
  # sensitivities saves against direct runs of all nine aged scenarios (run/sens/*.report.md).
  main=${MURAL_MAIN_RUN:-}
  if [ -n "$main" ] && ls "$main"/char/*.cost.tsv >/dev/null 2>&1; then
    echo
    echo "## Ageing (issue 14): ngspice CPU-s per cell and scenario"
    echo
    echo "From \`make\`'s run ($main/char/*.cost.tsv): ngspice parse + run CPU-s of each \`mural char\`"
    echo "(one thread; a job served by the cache costs none, so a rebuild after a change that left its decks"
    echo "alone shows less)."
    echo
    echo "| cell | corner | scenario | ngspice runs | CPU-s |"
    echo "|---|---|---|---|---|"
    for f in "$main"/char/*.cost.tsv; do tail -n +2 "$f"; done | sort |
      awk -F'\t' '{ printf "| %s | %s | %s | %d | %.0f |\n", $1, $2, $3, $4, $5 }'
  fi
  if [ -n "$main" ] && ls "$main"/sens/*.report.md >/dev/null 2>&1; then
    echo
    echo "## Prediction from sensitivities against direct runs of the nine aged scenarios"
    echo
    for f in "$main"/sens/*.report.md; do
      cell=$(basename "$f" .report.md)
      # rows "| runs at | ngspice runs | CPU-s |": the extraction is fresh + shift_h + shift_2h,
      # a direct run is one unseen scenario; nine aged scenarios run directly cost nine of those.
      awk -F'|' -v cell="$cell" '
        $2 ~ /shift_/ { ext += $4 } $2 ~ /fresh/ { fresh += $4 }
        $2 ~ /^ *(wc|nom|bc)_/ { dir += $4; n++ }
        END { if (n == 0) exit; per = dir / n;
              if (ext == 0 || per == 0) { printf "- %s: its runs were served by the cache (no CPU figure; run mural sens on an empty cache)\n", cell; exit }
              printf "- %s (its sample of points): extraction at h and 2h %.0f CPU-s (fresh %.0f, shared with the characterisation); a direct run of one aged scenario %.0f CPU-s (mean of %d unseen); nine aged scenarios directly %.0f CPU-s against %.0f by prediction: %.1fx less.\n", cell, ext, fresh, per, n, 9 * per, ext, 9 * per / ext }' "$f"
    done
  fi
} > "$out"
cat "$out"
