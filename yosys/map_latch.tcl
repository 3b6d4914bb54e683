# Map tests/cases/latch_rtl.v (a positive and a negative latch) onto a Mural Liberty with Yosys.
# Run:  MURAL_LIB=<lib> MURAL_OUT=<netlist.v> [MURAL_RTL=<rtl.v>] TMPDIR=/tmp yosys -c yosys/map_latch.tcl
# (normally through tests/signoff/yosys_latch.sh LIB OUTDIR)
#
# As yosys/map.tcl, every cell of the result comes from LIB and from LIB's own description of
# it, no hand techmap: the latches by dfflibmap (the latch groups), the logic by abc -liberty
# (the function strings). The steps that differ from map.tcl, and why:
# - scratchpad proc.latches = info: proc (inside synth) reports every latch it infers from an
#   always block; by default (Yosys 0.69) as "Warning: Latch inferred for signal ...". The
#   latches of latch_rtl.v are the point of the test, so they are reported as information
#   ("Latch inferred for signal ..." without "Warning:"), and the log stays clean for
#   anything else. (An always_comb that infers a latch is still an error.)
# - synth turns the two latches into $_DLATCH_P_ (enable high) and $_DLATCH_N_ (enable low);
#   dfflibmap matches LIB's latch groups: DHLx1 (enable "CLK", data_in "D", Q = IQ) for
#   $_DLATCH_P_ and DLLx1 (enable "!CLK") for $_DLATCH_N_, both "direct match", non-inverting
#   (Yosys 0.69's dfflibmap maps latches as well as flip-flops: "mapping DFF/DLATCH cells").
#   Without a DLLx1 it uses DHLx1 with an inverter on the enable for $_DLATCH_N_; without any
#   latch cell it stops: "... ($_DLATCH_N_) cannot be legalized: D latches are not supported".
# - abc -liberty LIB with the script of map.tcl (+strash;dch,-f;map), for the same reasons
#   (no registers go to abc, so the default script's scorr and dretime have nothing to do).
yosys -import

set here [file dirname [file normalize [info script]]]
set lib $::env(MURAL_LIB)
set out $::env(MURAL_OUT)
if {[info exists ::env(MURAL_RTL)]} {
  set rtl $::env(MURAL_RTL)
} else {
  set rtl [file join $here .. tests cases latch_rtl.v]
}

read_liberty -lib $lib
scratchpad -set proc.latches info
read_verilog $rtl
log "map_latch.tcl: synth -noabc (abc -liberty below maps the logic)"
synth -top latch_rtl -flatten -noabc
log "map_latch.tcl: dfflibmap maps \$_DLATCH_P_ and \$_DLATCH_N_ onto the latch cells of $lib"
dfflibmap -liberty $lib
log "map_latch.tcl: abc -liberty with strash, dch and map"
abc -liberty $lib -script {+strash;dch,-f;map}
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $out
