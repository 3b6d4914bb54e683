# Mural: time borrowing through the two latches of tests/cases/latch_path.v, with OpenSTA,
# from one written Liberty (the run's merged library, e.g. $RUN/lib/mural_TT_fresh.lib).
#
#   r1 DFFHQNx1 (rising) -> 3 INV -> l1 DHLx1 (positive latch) -> NAND2, 2 INV -> l2 DLLx1
#   (negative latch) -> INV -> r2 DFFHQNx1 (rising), all on clock clk (ideal, waveform {0 T/2}).
#
# r1 launches at 0; l1 is open from 0 to T/2, l2 from T/2 to T; r2 captures at T. A path that
# reaches a latch's D after the latch opened borrows the difference from that latch (OpenSTA:
# "time borrowed from endpoint", at most the open phase less the latch's setup time) and the
# path leaving the latch through D -> Q starts with it ("time given to startpoint").
# The default period, 340 ps: l1 borrows for any delays (it opens at 0, when r1 launches);
# l2 borrows while its D arrival A2 = r1 CLK->QN + 3 INV + l1 D->Q + NAND2 + 2 INV exceeds T/2;
# r2 meets setup while A2 + l2 D->Q + INV + r2 setup < T. With the flop and gates of Mural's
# written TT fresh library (20 ps clock slew, 1 fF per net) A2 is about 167 ps + l1 D->Q and
# the path to r2 about 188 ps + both latches' D->Q, so for latch D->Q delays of 20 to 60 ps
# the window is 308 ps < T < 374 ps: 340 ps sits in it with about 30 ps to spare either side.
# (l1's own limit, its D arrival ~105 ps < T/2 - its setup, is far off.)
#
# Inputs (Tcl globals set before this file is sourced, else environment):
#   ::lib            the Liberty file                          (env MURAL_LIB)
#   ::outdir         output dir, created if needed             (env MURAL_OUTDIR)
#   ::period_ps      clock period, ps                          (env MURAL_LATCH_PERIOD_PS, default 340)
#   ::clock_slew_ps  clock transition, ps                      (env MURAL_CLOCK_SLEW_PS, default 20)
#   ::wire_ff        lumped wire load on each internal net, fF (env MURAL_WIRE_FF, default 1.0)
#   ::exit_on_fail   1 (default): exit 1 after the FAIL line; 0: only print it (sta/tests)
# Run:  tests/signoff/sta_latch.sh LIB OUTDIR [PERIOD_PS]
#   or  MURAL_LIB=... MURAL_OUTDIR=... sta -no_init -exit sta/latch_borrow.tcl
#
# Outputs in ::outdir: latch_path.sdc; latch_max.rpt (report_checks, every endpoint, max),
# latch_min.rpt (the same, min), latch_mpw.rpt (min pulse width checks, every clock pin);
# latch_through_l1.rpt, latch_through_l2.rpt (the path through each latch's D -> Q);
# latch_borrow.txt (one line per latch and one for r2, see below); latch_borrow.log (this
# script's whole OpenSTA log, from log_begin on).
#
# Pass/fail (every failure prints "FAIL: latch_borrow: <reason>"; all of them are listed):
#   borrow   l1 and l2 each borrow: the worst path ending at the latch has "time borrowed
#            from endpoint" > 0, and the worst path from the latch's D through its Q to the next
#            stage (report_checks -through <latch>/D, latch_through_<latch>.rpt) has "time given
#            to startpoint" > 0 and runs through the latch's D and Q pins (its D -> Q arc)
#   slack    every max path reported (to l1/D, l2/D, r2/D) is MET (slack >= 0)
#   hold     l1/D and l2/D have a hold check (the latches' hold_falling / hold_rising arcs)
#   mpw      l1/CLK (high) and l2/CLK (low) have a min_pulse_width check (the latches'
#            rise_constraint / fall_constraint)
#   log      no Warning or Error line in latch_borrow.log
# latch_borrow.txt lines (times in ps, absolute, launch at 0):
#   latch inst=l1 cell=... arrival_ps=<at D> open_ps=<enable edge> borrowed_ps=... max_borrow_ps=... given_ps=... slack_ps=...
#   flop inst=r2 cell=... arrival_ps=... setup_ps=... required_ps=... slack_ps=...
# A latch borrows iff arrival_ps > open_ps, so the period at which l2 stops borrowing is
# 2 x l2's arrival_ps (tests/signoff/sta_latch_planted.sh plants both sides of it).

set sta_dir [file dirname [file normalize [info script]]]
set netlist [file join $sta_dir .. tests cases latch_path.v]
foreach {var envvar default} {lib MURAL_LIB {} outdir MURAL_OUTDIR {} period_ps MURAL_LATCH_PERIOD_PS 340 \
                                clock_slew_ps MURAL_CLOCK_SLEW_PS 20 wire_ff MURAL_WIRE_FF 1.0 \
                                exit_on_fail {} 1} {
  if {![info exists ::$var]} {
    if {$envvar ne {} && [info exists ::env($envvar)]} { set ::$var $::env($envvar) } \
    elseif {$default ne {}} { set ::$var $default } \
    else { puts "Error: latch_borrow.tcl: set ::$var or env $envvar"; exit 1 }
  }
}
file mkdir $::outdir
set logfile [file join $::outdir latch_borrow.log]
log_begin $logfile

set latches {l1 DHLx1_ASAP7_75t_R l2 DLLx1_ASAP7_75t_R}
set fails {}
proc fail {msg} { lappend ::fails $msg }
proc die {msg} { puts "Error: latch_borrow.tcl: $msg"; log_end; exit 1 }

# ---- library and design ----
if {![file readable $::lib]} { die "cannot read Liberty '$::lib'" }
set n [llength [get_libs -quiet *]]
read_liberty $::lib
if {[llength [get_libs -quiet *]] != $n + 1} { die "read_liberty failed for '$::lib'" }
if {![file readable $netlist]} { die "cannot read netlist '$netlist'" }
read_verilog $netlist
if {![link_design latch_path]} { die "link_design latch_path failed" }
foreach inst [get_cells *] {
  if {[get_property $inst liberty_cell] in {{} NULL}} {
    die "[get_full_name $inst] ([get_property $inst ref_name]) has no Liberty cell in $::lib"
  }
}

# ---- constraints ----
set sdc [file join $::outdir latch_path.sdc]
set f [open $sdc w]
puts $f "# Mural latch path constraints (written by sta/latch_borrow.tcl), time unit ps"
puts $f "create_clock -name clk -period $::period_ps \[get_ports clk\]"
puts $f "set_clock_transition $::clock_slew_ps \[get_clocks clk\]"
puts $f "set_input_transition $::clock_slew_ps \[get_ports clk\]"
puts $f "set_load $::wire_ff \[get_nets {n1_* n2_* n3_*}\]"
close $f
read_sdc $sdc

# ---- reports ----
set rpt_max [file join $::outdir latch_max.rpt]
set rpt_min [file join $::outdir latch_min.rpt]
set rpt_mpw [file join $::outdir latch_mpw.rpt]
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -digits 3 > $rpt_max
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -digits 3 > $rpt_min
report_check_types -min_pulse_width -max_count 100 -digits 3 > $rpt_mpw

# The path blocks of a report_checks file: a dict per path with start, end (instances), the
# borrowed / given times ({} when the line is absent), max_borrow, arrival, slack, and pins
# {pin cell}... along the data path.
proc parse_paths {file} {
  set paths {}
  set p {}
  set in [open $file r]
  while {[gets $in line] >= 0} {
    if {[regexp {^Startpoint: (\S+)} $line -> s]} {
      if {$p ne {}} { lappend paths $p }
      set p [dict create start $s end {} borrowed {} given {} max_borrow {} arrival {} slack {} \
               edges {} pins {}]
    } elseif {$p eq {}} {
      continue
    } elseif {[regexp {^Endpoint: (\S+)} $line -> e]} {
      dict set p end $e
    } elseif {[regexp {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+time borrowed from endpoint} $line -> v]} {
      dict set p borrowed $v
    } elseif {[regexp {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+time given to startpoint} $line -> v]} {
      dict set p given $v
    } elseif {[regexp {^max time borrow\s+(-?[0-9.]+)} $line -> v]} {
      dict set p max_borrow $v
    } elseif {[regexp {^\s*(-?[0-9.]+)\s+data arrival time} $line -> v] && [dict get $p arrival] eq {}} {
      dict set p arrival $v
    } elseif {[regexp {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $line -> v]} {
      dict set p slack $v
    } elseif {[regexp {^\s*-?[0-9.]+\s+(-?[0-9.]+)\s+clock \S+ \((rise|fall) edge\)} $line -> t]} {
      dict lappend p edges $t
    } elseif {[regexp {^\s*-?[0-9.]+\s+-?[0-9.]+\s+[v^]\s+(\S+)\s+\((\S+)\)} $line -> pin cell]} {
      # data path pins only: the capture clock pin line has no delay column
      dict lappend p pins [list $pin $cell]
    }
  }
  close $in
  if {$p ne {}} { lappend paths $p }
  return $paths
}
proc path_between {paths start end} {
  foreach p $paths {
    if {[dict get $p start] eq $start && [dict get $p end] eq $end} { return $p }
  }
  return {}
}
proc has_pin {p pin} {
  foreach pc [dict get $p pins] { if {[lindex $pc 0] eq $pin} { return 1 } }
  return 0
}
proc pos {v} { expr {$v ne {} && $v > 0} }

set paths [parse_paths $rpt_max]
set chain {r1 l1 l2 r2}
set f [open [file join $::outdir latch_borrow.txt] w]
puts $f "# Mural latch borrowing (sta/latch_borrow.tcl), times in ps, period $::period_ps ps"
foreach {inst cell} $latches {
  set i [lsearch $chain $inst]
  set prev [lindex $chain [expr {$i - 1}]]
  set next [lindex $chain [expr {$i + 1}]]
  set into [path_between $paths $prev $inst]
  if {[get_property [get_cells $inst] ref_name] ne $cell} { die "$inst is not a $cell" }
  set pe [lindex [find_timing_paths -path_delay max -to [get_pins $inst/D] -group_path_count 1] 0]
  if {$pe eq {} || ![$pe is_latch_check]} {
    fail "$inst ($cell): $inst/D has no latch setup check (is the cell read as a latch, with its setup arc?)"
  }
  if {$into eq {}} { fail "$inst ($cell): no path $prev -> $inst in $rpt_max"; continue }
  set open [lindex [dict get $into edges] end]
  set arr [expr {$pe eq {} ? [dict get $into arrival] : [format %.4f [expr {[$pe data_arrival_time] * 1e12}]]}]
  if {![pos [dict get $into borrowed]]} {
    fail "$inst ($cell) borrows no time: arrival at $inst/D $arr ps, latch opens at $open ps (time borrowed from endpoint: '[dict get $into borrowed]')"
  }
  # The path leaving the latch through D -> Q (the worst path to $next/D may instead be
  # launched by the latch's clock-to-Q arc when the borrowed time is small).
  set rpt [file join $::outdir latch_through_$inst.rpt]
  report_checks -path_delay max -through [get_pins $inst/D] -to [get_pins $next/D] -digits 3 > $rpt
  set from [path_between [parse_paths $rpt] $inst $next]
  set given {}
  if {$from eq {}} {
    fail "$inst ($cell): no path $inst/D -> $inst/Q -> $next/D (report_checks -through $inst/D -to $next/D: [lindex [split [string trim [read [set in [open $rpt]]]] \n] 0][close $in])"
  } else {
    set given [dict get $from given]
    if {![pos $given]} {
      fail "$inst ($cell): the path $inst -> $next through $inst/D is given no time at its startpoint (time given to startpoint: '$given')"
    }
    if {![has_pin $from $inst/D] || ![has_pin $from $inst/Q]} {
      fail "$inst ($cell): the path $inst -> $next does not run through $inst/D -> $inst/Q"
    }
  }
  puts $f "latch inst=$inst cell=$cell arrival_ps=$arr open_ps=$open borrowed_ps=[dict get $into borrowed] max_borrow_ps=[dict get $into max_borrow] given_ps=$given slack_ps=[dict get $into slack]"
}
set pe [lindex [find_timing_paths -path_delay max -to [get_pins r2/D] -group_path_count 1] 0]
if {$pe ne {} && [$pe is_check]} {
  puts $f [format "flop inst=r2 cell=DFFHQNx1_ASAP7_75t_R arrival_ps=%.4f setup_ps=%.4f required_ps=%.4f slack_ps=%.4f" \
             [expr {[$pe data_arrival_time] * 1e12}] [expr {[$pe margin] * 1e12}] \
             [expr {[$pe data_required_time] * 1e12}] [expr {[$pe slack] * 1e12}]]
} else {
  fail "r2/D has no setup check"
}
close $f

# slack: every max path reported
if {[llength $paths] == 0} { fail "no path in $rpt_max" }
foreach p $paths {
  if {[dict get $p slack] eq {} || [dict get $p slack] < 0} {
    fail "path [dict get $p start] -> [dict get $p end]: slack '[dict get $p slack]' ps VIOLATED at period $::period_ps ps"
  }
}
# hold: the latches' hold arcs give a hold check at D
foreach {inst cell} $latches {
  set pe [lindex [find_timing_paths -path_delay min -to [get_pins $inst/D] -group_path_count 1] 0]
  if {$pe eq {} || ![$pe is_check] || [$pe check_role] ne "hold"} {
    fail "$inst ($cell): $inst/D has no hold check (hold arc of the latch not read)"
  }
}
# mpw: the latches' min_pulse_width on the phase they are open in
set mpw [read [set in [open $rpt_mpw]]]
close $in
foreach {pin phase} {l1/CLK high l2/CLK low} {
  if {![regexp -line "^$pin \\($phase\\)\\s+(-?\[0-9.\]+)\\s" $mpw -> w]} {
    fail "$pin: no min_pulse_width check ($phase) in $rpt_mpw"
  }
}

puts "latch_borrow.tcl: period $::period_ps ps"
set in [open [file join $::outdir latch_borrow.txt]]
puts -nonewline [read $in]
close $in
log_end
# log: no Warning / Error line anywhere in this script's OpenSTA log
set in [open $logfile]
foreach line [split [read $in] \n] {
  if {[regexp {^(Warning|Error)} $line]} { fail "log line: $line" }
}
close $in

if {$fails eq {}} {
  puts "PASS: latch_borrow (l1 and l2 borrow, every path met, hold and min_pulse_width checked, clean log)"
} else {
  foreach m $fails { puts "FAIL: latch_borrow: $m" }
  if {$::exit_on_fail} { exit 1 }
}
