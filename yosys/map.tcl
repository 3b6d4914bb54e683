# Map tests/cases/pipeline_rtl.v onto a Mural Liberty with Yosys.
# Run:  MURAL_LIB=<lib> MURAL_OUT=<netlist.v> [MURAL_RTL=<rtl.v>] TMPDIR=/tmp yosys -c yosys/map.tcl
# (normally through tests/signoff/yosys_map.sh LIB OUTDIR)
#
# Notes
# - DFFHQNx1 has only a QN output.  dfflibmap still uses it for $_DFF_P_
#   ("... direct match ... .QN(~Q)") and adds a $_NOT_ on the output; opt then
#   folds the double inversions, leaving 2 inverters (at d and at q).
# - ABC's read_lib refuses a Liberty with fewer than 3 combinational cell
#   classes ("Library with only 1 cell classes cannot be used"), and the Mural
#   library has only INVx1.  So $_NOT_ is mapped with a techmap (inv_map.v)
#   before abc; abc -liberty then maps whatever other generic logic is left.
#   For this design nothing is left, and abc is skipped: even with nothing to
#   map, abc -liberty converts the Liberty for ABC and logs two warnings
#   ("Merged scl conversion failed") on a 1-class library.
# - synth -noabc: synth's own generic abc run only prints
#   "ABC: Warning: The network is combinational" here and is not needed.
yosys -import

set here [file dirname [file normalize [info script]]]
set lib $::env(MURAL_LIB)
set out $::env(MURAL_OUT)
if {[info exists ::env(MURAL_RTL)]} {
  set rtl $::env(MURAL_RTL)
} else {
  set rtl [file join $here .. tests cases pipeline_rtl.v]
}

read_liberty -lib $lib
read_verilog $rtl
synth -top pipeline -flatten -noabc
dfflibmap -liberty $lib
opt
techmap -map [file join $here inv_map.v]
set left [lindex [tee -q -s result.string select -count t:\$_*] 0]
if {$left > 0} {
  abc -liberty $lib
} else {
  log "map.tcl: no generic gates left after techmap, abc -liberty skipped"
}
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $out
