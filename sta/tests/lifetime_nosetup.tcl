# Self-test: sta/lifetime.tcl on synthetic libraries without setup/hold arcs
# (reg-to-reg constrained by set_max_delay).
source [file join [file dirname [info script]] common.tcl]
run_lifetime -setup 0
