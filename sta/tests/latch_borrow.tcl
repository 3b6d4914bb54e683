# Self-test: sta/latch_borrow.tcl on a synthetic latch library at the default period (240 ps):
# l1 (DHLx1) and l2 (DLLx1) both borrow, every path met; the reports it judges by.
source [file join [file dirname [info script]] latch_common.tcl]
run_latch
print_file latch_max.rpt
print_file latch_through_l2.rpt
print_file latch_mpw.rpt
