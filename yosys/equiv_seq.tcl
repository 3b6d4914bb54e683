# Prove a gate netlist of Liberty cells equivalent to an RTL module with latches or flip-flops.
# Run:  MURAL_LIB=<lib> MURAL_GOLD=<rtl.v> MURAL_GATE=<netlist.v> MURAL_TOP=<module> yosys -c yosys/equiv_seq.tcl
# (tests/signoff/yosys_latch.sh: tests/cases/latch_rtl.v against its mapped netlist, and
# tests/cases/sdfh_rtl.v against tests/cases/sdfh_cell.v, one SDFHx2 instance)
#
# As yosys/equiv.tcl: the Liberty is read without -lib and without -ignore_miss_func, so every
# cell gets its model from the library (pin function strings, the ff and latch groups) and a
# cell without a function is an error; the netlist is judged by what the written library says
# its cells do. What differs:
# - the gold is RTL, read and run through proc as yosys/map_latch.tcl does (proc.latches = info:
#   its latches are intended, reported without a warning);
# - async2sync on both sides before equiv_make: Yosys's SAT models ($equiv proofs) have no
#   model for a level-sensitive latch ("No SAT model available for async FF cell ...
#   ($_DLATCH_P_)"); async2sync rewrites every latch, in the gold and in the library's latch
#   groups alike, as a register on the formal global clock with a bypass mux (Q = EN ? D :
#   held value), so both sides are compared under the same latch semantics. Flip-flops are
#   left as they are.
# -seq 5 / equiv_induct -seq 5 as in equiv.tcl: the designs are two stages deep.
yosys -import
foreach v {MURAL_LIB MURAL_GOLD MURAL_GATE MURAL_TOP} {
  if {![info exists ::env($v)]} { error "equiv_seq.tcl: set $v" }
}
set top $::env(MURAL_TOP)
read_liberty $::env(MURAL_LIB)
scratchpad -set proc.latches info
read_verilog $::env(MURAL_GOLD)
yosys proc
yosys rename $top gold
read_verilog $::env(MURAL_GATE)
yosys rename $top gate
flatten gold gate
async2sync gold gate
equiv_make gold gate equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status -assert
