# Prove a mapped netlist sequentially equivalent to tests/cases/pipeline.v.
# Run:  MURAL_LIB=<lib> MURAL_GATE=<mapped.v> yosys -c yosys/equiv.tcl
# The Liberty is read without -lib so the cells get their functional models.
yosys -import
set here [file dirname [file normalize [info script]]]
read_liberty -ignore_miss_func $::env(MURAL_LIB)
read_verilog [file join $here .. tests cases pipeline.v]
yosys rename pipeline gold
read_verilog $::env(MURAL_GATE)
yosys rename pipeline gate
flatten gold gate
equiv_make gold gate equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status -assert
