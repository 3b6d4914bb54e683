# Figures not yet met

One row per figure of the open issues that is not met: its id as `mural verify` prints it,
the bound, the value measured, and why. `.ci/run` prints this file; `mural verify` lets a
miss pass only when its figure id is listed here. No release is cut while a row remains.

| figure | bound | measured | why |
|---|---|---|---|

# Parts of the brief not built yet

Each cell, arc kind, corner, scenario and milestone of `shared/refs/brief.md` that the chain
does not produce yet, so the list shows what remains. These ids are not figure ids of
`mural verify`: they excuse no miss.

| part | brief | built today | planned in |
|---|---|---|---|
| brief-cell ICGx2_ASAP7_75t_R | Milestone 2, 3 (`clock_gating_integrated_cell`) | not in the catalogue; the catalogue reader refuses a statetable | issue 16 |
| brief-cell DFFASRHQNx1_ASAP7_75t_R | Milestone 2 ("ASYNC_DFFHx1", not a kit name) | not in the catalogue; arc derivation refuses clear/preset | issue 16 |
| brief-arc clear/preset, recovery/removal, clock gating | Milestone 2: every arc the eight cells carry | arc kinds not registered (combinational, clock edge, setup/hold, latch setup/hold against the closing edge and min_pulse_width are) | issue 16 |
| brief-corner FF, SS aged | Milestone 3: aged NLDM at three corners, lifetime from OpenSTA | FF and SS rows hold the fresh scenario only (their `mural_scenarios`); the nine aged scenarios and the STA lifetime per condition at the home corner (TT) only | not filed |
| brief-corner FF, SS cells | Milestone 3: every cell at three corners | FF/SS rows built by `make` for INVx1, NAND2xp33, DFFHQNx1, DFFHQNx3, DFFLQNx2 (fresh); BUFx2, NOR2xp33, DHLx1, DLLx1 and SDFHx2 at TT only (their `mural_corners`); CI's sample runs FF/SS on INVx1 and NAND2xp33 | not filed |
| brief-scenario Nom, BC for SDFHx2 | Milestone 2: WC/Nom/BC at three ages for the eight cells | the scan flop is built fresh and at the WC ages (issue 15 asks for those; its `mural_scenarios`: one scenario of it costs about 75 CPU-minutes, three pins x two sensitising states x four tables); Nom and BC at TT are rows of the other seven cells | not filed |
| brief-next sleep-switch | Next term: header sleep switch, static power, SwE, virtual-rail charge delay | not started | not filed |
| brief-next PBTI | Next term: PBTI on nMOS | not started | not filed |
