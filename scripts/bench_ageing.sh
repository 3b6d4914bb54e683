#!/usr/bin/env bash
# The ageing section of make bench (issue 14): ngspice CPU-s per cell and scenario of a run's
# characterisation, and what predicting the aged values from sensitivities saves against direct
# runs of all nine aged scenarios.
#   scripts/bench_ageing.sh RUN [SENS_RUN]   (SENS_RUN: where mural sens ran, default RUN)
set -euo pipefail
main=$1
sens_run=${2:-$1}
# Issue 14: CPU-s per cell and scenario of the main run's characterisation (mural char writes
# run/char/<cell>_<corner>_<scenario>.cost.tsv), and what predicting the aged values from
# sensitivities saves against direct runs of all nine aged scenarios (run/sens/*.report.md).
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
if [ -n "$main" ] && ls "$sens_run"/sens/*.report.md >/dev/null 2>&1; then
  echo
  echo "## Prediction from sensitivities against direct runs of the nine aged scenarios"
  echo
  for f in "$sens_run"/sens/*.report.md; do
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
