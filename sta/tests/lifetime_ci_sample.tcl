# Self-test: the CI sample's rows (fresh and wc_10y only, one condition): WC's lifetime is
# interpolated between fresh (t^(1/6) = 0) and wc_10y.
source [file join [file dirname [info script]] common.tcl]
run_lifetime -sample {fresh wc_10y} -files lifetime.txt
print_lines paths.txt "lifetime*"
