# Figures not yet met

One row per figure of the open issues that is not met: its id as `mural verify` prints it,
the bound, the value measured, and why. `.ci/run` prints this file; `mural verify` lets a
miss pass only when its figure id is listed here. No release is cut while a row remains.

| figure | bound | measured | why |
|---|---|---|---|
