# Self-test: the guard band's edge for one condition, from outside. BC's slope is set so that
# at bc_10y D = arrival + setup is 0.010 ps ABOVE 1.15 x fresh D (slack -0.010 ps): BC's
# lifetime is just under 10 years, interpolated between bc_1y and bc_10y.
# (lifetime_guard_inside: the same 0.010 ps below.)
source [file join [file dirname [info script]] common.tcl]
run_lifetime -slope {WC 0.0096 Nom 0.0070 BC 0.0054776} -files lifetime.txt
print_lines paths.txt "corner=bc_* arrival_ps=*"
print_lines paths.txt "lifetime*"
