# Self-test: the CI sample's rows (fresh, wc_10y and bc_1y: two conditions, one age each):
# WC's lifetime is interpolated between fresh (t^(1/6) = 0) and wc_10y; BC is beyond 1 year.
source [file join [file dirname [info script]] common.tcl]
run_lifetime -sample {fresh wc_10y bc_1y} -files lifetime.txt
print_lines paths.txt "lifetime*"
