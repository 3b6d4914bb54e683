# Self-test: sta/lifetime.tcl on synthetic libraries with setup/hold arcs.
source [file join [file dirname [info script]] common.tcl]
run_lifetime 1
