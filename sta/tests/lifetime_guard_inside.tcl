# Self-test: the guard band's edge for one condition, from inside. BC's slope is set so that
# at bc_10y D = arrival + setup is 0.010 ps BELOW 1.15 x fresh D (slack +0.010 ps): BC's
# lifetime is "beyond 10 years", while WC and Nom cross as in lifetime_setup.
# (lifetime_guard_past: the same 0.010 ps above.)
source [file join [file dirname [info script]] common.tcl]
run_lifetime -slope {WC 0.0096 Nom 0.0070 BC 0.005472} -files lifetime.txt
print_lines paths.txt "corner=bc_* arrival_ps=*"
print_lines paths.txt "lifetime*"
