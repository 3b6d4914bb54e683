# Self-test: the edge of l2's borrowing, from outside. At T = 2 A + 0.02 = 363.664 ps (A =
# 181.8219 ps, the arrival at l2/D) l2 opens 0.010 ps after the data: no time is borrowed, no
# path runs through l2's D -> Q, and the check fails naming l2.
# (latch_borrow_inside: T = 2 A - 0.02 ps, l2 borrows 0.010 ps.)
source [file join [file dirname [info script]] latch_common.tcl]
run_latch 363.664
print_file latch_through_l2.rpt
