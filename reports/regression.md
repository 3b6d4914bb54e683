# Regression of the redesign (issue 13, item 7)

`mural regress --before <run of 0dcc1b2> --after <run of the redesign>`: every Liberty file
both runs wrote (`run/char/*_TT_*.lib`, the 20 files that existed before: INVx1, BUFx2,
NAND2xp33, NOR2xp33, DFFHQNx1 at fresh and the three WC ages), every timing table of every pin
at every index point (delay, transition, setup, hold, min_pulse_width) and every pin
capacitance, against max(0.1 ps, 0.2 %) of the value before.

20 files, 200 tables, 6392 values; 0 outside max(0.1 ps, 0.2 %); worst 0 % of the bound at NOR2xp33_ASAP7_75t_R_TT_wc_1y.lib Y B combinational rise_transition (0 -> 0)

Every value is identical: the rendered decks of these cells did not change (the flop's state
set-up keeps its 200 ps of quiet where that settles, as it does for every DFFHQNx1 state), so
the same ngspice jobs give the same numbers.
