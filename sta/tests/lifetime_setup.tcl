# Self-test: sta/lifetime.tcl on synthetic libraries with setup and hold arcs (and min_pulse_width):
# setup slack, hold slack (met at every age), setup time at r2/D per data edge.
source [file join [file dirname [info script]] common.tcl]
run_lifetime
