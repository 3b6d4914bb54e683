# Self-test: sta/lifetime.tcl on synthetic libraries whose hold requirement grows with age
# faster than the short path (hold 80 ps + slews, x k^3): fresh the shortest reg-to-reg path
# (r2 -> x2_2 -> x2_4 -> r3/D, about 89 ps) meets it, from the first month on the hold
# exceeds its arrival and lifetime.txt and paths.txt must report the violation.
source [file join [file dirname [info script]] common.tcl]
run_lifetime -hold {80 3}
