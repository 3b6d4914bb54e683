# Self-test: the edge of l2's borrowing, from inside. The synthetic library's data reaches l2/D
# at A = 181.8219 ps; l2 (DLLx1) opens at T/2, so at T = 2 A - 0.02 = 363.624 ps it borrows
# 0.010 ps and the check passes. (latch_borrow_past: T = 2 A + 0.02 ps, l2 borrows nothing.)
source [file join [file dirname [info script]] latch_common.tcl]
run_latch 363.624
print_file latch_through_l2.rpt
