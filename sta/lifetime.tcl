# Mural: NBTI lifetime of tests/cases/pipeline.v from the per-scenario
# Liberty libraries, with OpenSTA multi-corner analysis (one corner per age).
#
# Inputs, as Tcl globals set before this file is sourced, else environment:
#   ::libdir         dir with mural_<corner>_<scenario>.lib (env MURAL_LIBDIR)
#   ::corner, ::scenarios, ::age_s, ::condition, ::conditions, ::check_scenarios
#                    rows of cells/catalogue.lib, written by `mural list --what sta` (the wrappers
#                    source it): the home corner, its scenarios, their ages in s and ageing
#                    conditions (none for fresh), the conditions in catalogue order (WC, Nom, BC:
#                    worst first) and the two scenarios mural path and mural period time (fresh
#                    and the oldest of the worst condition)
#   ::outdir         output dir, created if needed        (env MURAL_OUTDIR)
#   ::clock_slew_ps  clock transition at clk, ps          (env MURAL_CLOCK_SLEW_PS, default 20)
#   ::wire_ff        lumped wire load on each internal net, fF (env MURAL_WIRE_FF, default 1.0)
# Run:  tests/signoff/sta_lifetime.sh LIBDIR OUTDIR [CLOCK_SLEW_PS]
#   or  MURAL_LIBDIR=... MURAL_OUTDIR=... sta -no_init -exit sta/lifetime.tcl
#   or  a wrapper file:  set ::libdir ...; set ::outdir ...; source sta/lifetime.tcl
#
# Definitions (ideal clock, zero latency, launch edge at r_i/CLK at t = 0):
#   A(c)   worst register-to-register data arrival at r_j/D in corner c
#   S(c)   library setup time at that endpoint (0 if the Liberty has no setup_rising)
#   D(c) = A(c) + S(c)  (the "path delay" the clock must cover; slack = period - D)
#   period = 1.15 * D(fresh)                  (the 15 % guard band)
#   lifetime of a condition (WC, Nom, BC): along fresh and that condition's scenarios in
#   increasing age, the age t where D(t) = 1.15 * D(fresh), i.e. slack(t) = 0, interpolated
#   linearly in t^(1/6) (NBTI dVth ~ t^(1/6)) between the two ages around the crossing;
#   "beyond <oldest age>" when D stays below 1.15 * D(fresh) up to the condition's oldest age.
#   lifetime.txt: one "lifetime <condition>: ..." line per condition; paths.txt: one
#   "lifetime condition=<c> lifetime_s=<s>|beyond_<age> period_ps=<P>" line per condition and
#   "lifetime_s=... period_ps=P", the first (worst) condition's value.
#
# Registers without a setup_rising arc: OpenSTA then has no timing check at D,
# so r*/D are path ends but unconstrained ("No paths found"; all_registers
# -data_pins is empty).  For that case the SDC adds
#   set_max_delay <period> -from [all_registers -clock_pins] -to [all_registers]
# which makes the reg-to-reg paths path-delay endpoints with required = period
# (setup 0), i.e. the same check as the clock with zero setup.  -to uses the
# register instances: -to r*/D pins works too but warns "is not a valid endpoint"
# (1551) because the pins carry no check.  With setup arcs the clock alone
# constrains D (required = period - setup) and no exception is written.
# No input/output delays are set, so only reg-to-reg paths are constrained (d, en and clr
# start unconstrained paths only).
#
# Hold (libraries with hold_rising arcs): at every age the worst min-delay reg-to-reg path
# (find_timing_paths -path_delay min): its arrival Amin, the library hold time H at its
# endpoint (OpenSTA's margin; the clock edge is the launch edge, ideal clock) and its slack
# Amin - H, reported met (slack >= 0) or VIOLATED. Hold does not enter the lifetime: it does
# not depend on the period, only on the two delays.
#
# Two different paths are reported:
#   - the lifetime uses the worst reg-to-reg path of the whole design, whichever it is
#     (lifetime.txt and the corner= lines of paths.txt name its start and end);
#   - the transistor-level check (mural path, decks/pipeline_path.sp) times stage 1, so the
#     pin= lines of paths.txt are the worst path ENDING AT r2/D ($::check_end), in corners
#     the two ::check_scenarios (fresh and the worst condition's oldest), each corner's own
#     worst to that pin.

set sta_dir [file dirname [file normalize [info script]]]
set netlist [file join $sta_dir .. tests cases pipeline.v]
foreach var {corner scenarios age_s condition conditions check_scenarios} {
  if {![info exists ::$var]} { puts "Error: lifetime.tcl: set ::$var (mural list --what sta)"; exit 1 }
}
set scenarios $::scenarios
array set age_s [array get ::age_s]
array set condition [array get ::condition]
set guard 1.15
# The endpoint of the path mural path simulates (stage 1, r1 -> r2).
set check_end r2/D

proc die {msg} { puts "Error: lifetime.tcl: $msg"; exit 1 }
proc ps {t} { format %.3f [expr {$t * 1e12}] }

# An age in s (whole months and years as the catalogue writes them) in words and as a tag.
proc age_words {s} {
  foreach {unit len} {year 31557600 month 2629800} {
    set n [expr {$s / double($len)}]
    if {$n >= 1 && abs($n - round($n)) < 1e-9} {
      set n [expr {round($n)}]
      return "$n $unit[expr {$n == 1 ? {} : {s}}]"
    }
  }
  return "$s s"
}
proc age_tag {s} {
  set w [age_words $s]
  return [string map {" years" y " year" y " months" mo " month" mo " s" s} $w]
}

# The rows: one fresh scenario (condition none, age 0), every other one on a condition of
# ::conditions with a positive age; per condition its scenarios in increasing age (no two at
# the same age). seq($cond) = fresh followed by them.
set fresh {}
foreach c $scenarios {
  foreach a {age_s condition} {
    if {![info exists ${a}($c)]} { die "scenario $c has no ::$a" }
  }
  if {$condition($c) eq "none"} {
    if {$fresh ne {} || $age_s($c) != 0} { die "scenario $c: condition none must be the one fresh scenario at age 0" }
    set fresh $c
  } elseif {$condition($c) ni $::conditions || $age_s($c) <= 0} {
    die "scenario $c: condition $condition($c) at age $age_s($c) s (conditions: $::conditions)"
  }
}
if {$fresh eq {} || [lindex $scenarios 0] ne $fresh} { die "the first scenario must be the fresh one (condition none), scenarios: $scenarios" }
foreach cond $::conditions {
  set aged [lsort -command {apply {{a b} { expr {$::age_s($a) < $::age_s($b) ? -1 : $::age_s($a) > $::age_s($b)} }}} \
              [lmap c $scenarios { expr {$condition($c) eq $cond ? $c : [continue]} }]]
  if {$aged == {}} { die "condition $cond has no scenario in $scenarios" }
  foreach a [lrange $aged 0 end-1] b [lrange $aged 1 end] {
    if {$age_s($a) == $age_s($b)} { die "condition $cond: $a and $b at the same age $age_s($a) s" }
  }
  set seq($cond) [linsert $aged 0 $fresh]
}
if {[llength $::check_scenarios] != 2} { die "::check_scenarios must name two scenarios: $::check_scenarios" }
foreach c $::check_scenarios {
  if {$c ni $scenarios} { die "check scenario $c (mural path, mural period) is not among the scenarios $scenarios" }
}

foreach {var envvar default} {libdir MURAL_LIBDIR {} outdir MURAL_OUTDIR {} \
                                clock_slew_ps MURAL_CLOCK_SLEW_PS 20 \
                                wire_ff MURAL_WIRE_FF 1.0} {
  if {![info exists ::$var]} {
    if {[info exists ::env($envvar)]} { set ::$var $::env($envvar) } \
    elseif {$default != {}} { set ::$var $default } \
    else { die "set ::$var or env $envvar" }
  }
}
file mkdir $::outdir

# ---- libraries and design ----
define_corners {*}$scenarios
foreach c $scenarios {
  set lib [file join $::libdir mural_${::corner}_$c.lib]
  if {![file readable $lib]} { die "missing Liberty $lib" }
  set n [llength [get_libs -quiet *]]
  read_liberty -corner $c $lib
  if {[llength [get_libs -quiet *]] != $n + 1} { die "read_liberty $lib failed" }
}
if {![file readable $netlist]} { die "missing netlist $netlist" }
read_verilog $netlist
if {![link_design pipeline]} { die "link_design pipeline failed" }
foreach inst [get_cells *] {
  if {[get_property $inst liberty_cell] in {{} NULL}} {
    die "[get_full_name $inst] ([get_property $inst ref_name]) has no Liberty cell"
  }
}
set has_setup [expr {[llength [all_registers -data_pins]] > 0}]

# ---- constraints ----
proc write_sdc_file {file period} {
  set f [open $file w]
  puts $f "# Mural pipeline constraints (written by sta/lifetime.tcl), time unit ps"
  puts $f "create_clock -name clk -period $period \[get_ports clk\]"
  puts $f "set_clock_transition $::clock_slew_ps \[get_clocks clk\]"
  puts $f "set_input_transition $::clock_slew_ps \[get_ports clk\]"
  # A lumped wire on every internal net; decks/pipeline_path.sp puts the same capacitor on
  # each net, so OpenSTA and the transistor-level run see the same loads.
  puts $f "set_load $::wire_ff \[get_nets {n1_* n2_*}\]"
  if {!$::has_setup} {
    puts $f "# no setup_rising arcs in the library: constrain reg-to-reg by a path delay"
    puts $f "set_max_delay $period -from \[all_registers -clock_pins\] -to \[all_registers\]"
  }
  close $f
}

# Worst (smallest slack) constrained max path end in a corner.
proc worst_path {corner} {
  set worst {}
  foreach pe [find_timing_paths -path_delay max -corner $corner -group_path_count 1] {
    if {[$pe is_unconstrained]} continue
    if {$worst == {} || [$pe slack] < [$worst slack]} { set worst $pe }
  }
  if {$worst == {}} { die "no constrained reg-to-reg path in corner $corner" }
  return $worst
}

# Pins of a report_checks -fields {slew input_pins} path: {pin arrival slew edge}...
proc parse_report_pins {file} {
  set pins {}
  set f [open $file r]
  while {[gets $f line] >= 0} {
    if {[string match "*data arrival time*" $line]} break
    if {[regexp {(-?[0-9.]+)\s+-?[0-9.]+\s+(-?[0-9.]+)\s+([v^])\s+(\S+)\s+\(} $line -> slew arr edge pin]} {
      lappend pins [list $pin $arr $slew [expr {$edge == "^" ? "rise" : "fall"}]]
    }
  }
  close $f
  return $pins
}

# Worst (smallest slack) constrained min path end in a corner: {arrival hold slack start end
# edge}, or {} when no min path is constrained (no hold_rising arcs). The start is the
# launching register's clock pin (the path's pins run backwards to the clock port).
proc worst_hold {corner} {
  set worst {}
  foreach pe [find_timing_paths -path_delay min -corner $corner -group_path_count 1] {
    if {[$pe is_unconstrained] || ![$pe is_check]} continue
    if {$worst == {} || [$pe slack] < [lindex $worst 2]} {
      set start {}
      foreach p [[$pe path] pins] {
        set n [get_full_name $p]
        if {[string first / $n] >= 0} { set start $n }
      }
      set worst [list [$pe data_arrival_time] [$pe margin] [$pe slack] $start \
                   [get_full_name [$pe pin]] [expr {[$pe end_transition] == "^" ? "rise" : "fall"}]]
    }
  }
  return $worst
}

# (a) provisional clock, far longer than any path
set p0 10000.0
write_sdc_file [file join $::outdir pipeline_provisional.sdc] $p0
read_sdc [file join $::outdir pipeline_provisional.sdc]
set pe [worst_path $fresh]
# arrival + margin (setup), not p0 - slack: OpenSTA times are floats
set d_fresh [expr {[$pe data_arrival_time] + [$pe margin]}]

# (b) the real clock
set period [format %.3f [expr {$guard * $d_fresh * 1e12}]]
set sdc [file join $::outdir pipeline.sdc]
write_sdc_file $sdc $period
read_sdc $sdc

# (c) per-corner worst path
foreach c $scenarios {
  set rpt [file join $::outdir sta_$c.rpt]
  report_checks -path_delay max -corner $c -digits 3 -fields {slew cap input_pins} > $rpt
  set pe [worst_path $c]
  set pins [parse_report_pins $rpt]
  set route($c) [join [lmap p $pins {lindex $p 0}] { -> }]
  set start($c) [lindex $pins 0 0]
  set end($c) [get_full_name [get_property $pe endpoint]]
  set end_edge($c) [expr {[$pe end_transition] == "^" ? "rise" : "fall"}]
  set arr($c) [$pe data_arrival_time]
  set slack($c) [$pe slack]
  set setup($c) [$pe margin]
  set dly($c) [expr {$arr($c) + $setup($c)}]
  set hold($c) [worst_hold $c]
}
# Hold arcs come with the setup arcs (mural char writes both); one without the other is a
# library the lifetime cannot be judged on.
set has_hold [expr {[llength $hold($fresh)] > 0}]
foreach c $scenarios {
  if {[llength $hold($c)] > 0 != $has_hold} { die "hold checked in some corners only (none in $c)" }
}
if {$has_hold != $has_setup} {
  die "library has [expr {$has_setup ? {setup} : {no setup}}] but [expr {$has_hold ? {hold} : {no hold}}] arcs on the registers"
}

# The worst constrained max path ending at pin $pin in a corner, pin by pin. The report is
# cross-checked against the path end OpenSTA returns for the same query (end pin, edge and
# arrival), so a change of report layout cannot slip a wrong path into paths.txt.
# (A path end object dies with the next search, report_checks included: read it first.)
proc path_pins_to {corner pin} {
  set pe [lindex [find_timing_paths -path_delay max -corner $corner -to [get_pins $pin] -group_path_count 1] 0]
  if {$pe == {} || [$pe is_unconstrained]} { die "no constrained path to $pin in corner $corner" }
  set edge [expr {[$pe end_transition] == "^" ? "rise" : "fall"}]
  set arrival [$pe data_arrival_time]
  set rpt [file join $::outdir sta_${corner}_to_[string map {/ _} $pin].rpt]
  report_checks -path_delay max -corner $corner -${edge}_to [get_pins $pin] \
    -digits 3 -fields {slew input_pins} > $rpt
  set pins [parse_report_pins $rpt]
  lassign [lindex $pins end] last arr_ps slew_ps last_edge
  if {$last ne $pin || $last_edge ne $edge || abs($arr_ps - $arrival * 1e12) > 0.001} {
    die "$rpt: path ends at $last $last_edge $arr_ps ps, OpenSTA's worst to $pin is $edge [ps $arrival] ps"
  }
  return $pins
}

# The worst constrained max path to pin $pin ending with data edge $edge (rise, fall) in a
# corner: {arrival setup slack}, setup = the library setup time OpenSTA applied (margin).
proc setup_at {corner pin edge} {
  set pe [lindex [find_timing_paths -path_delay max -corner $corner -${edge}_to [get_pins $pin] -group_path_count 1] 0]
  if {$pe == {} || [$pe is_unconstrained]} { die "no constrained $edge path to $pin in corner $corner" }
  return [list [$pe data_arrival_time] [$pe margin] [$pe slack]]
}

# Stage 1, the path mural path simulates: worst path to $check_end in the two check scenarios, and
# at that pin, per data edge, the arrival and the setup time (what the transistor-level
# failing period is compared with: arrival + setup).
foreach c $::check_scenarios {
  set check_pins($c) [path_pins_to $c $check_end]
  foreach e {rise fall} { set check_setup($c,$e) [setup_at $c $check_end $e] }
  # The pin lines' end edge is the edge with the smaller slack, at the same arrival.
  lassign [lindex $check_pins($c) end] p a s e
  set other [expr {$e eq "rise" ? "fall" : "rise"}]
  if {abs([lindex $check_setup($c,$e) 0] * 1e12 - $a) > 0.001 ||
      [lindex $check_setup($c,$e) 2] > [lindex $check_setup($c,$other) 2]} {
    die "$c: worst path to $check_end ends $e at $a ps, but per edge: $e {$check_setup($c,$e)}, $other {$check_setup($c,$other)}"
  }
}

# (d) lifetime per condition: along seq($cond), D crosses guard * D(fresh), linear in t^(1/6)
set target [expr {$guard * $dly($fresh)}]
foreach cond $::conditions {
  set life($cond) {}
  set prev $fresh
  foreach c [lrange $seq($cond) 1 end] {
    if {$dly($c) >= $target} {
      set x0 [expr {pow($age_s($prev), 1.0/6)}]
      set x1 [expr {pow($age_s($c), 1.0/6)}]
      set x [expr {$x0 + ($target - $dly($prev)) / ($dly($c) - $dly($prev)) * ($x1 - $x0)}]
      set life($cond) [expr {pow($x, 6)}]
      set cross($cond) [list $prev $c]
      break
    }
    set prev $c
  }
  set oldest($cond) [lindex $seq($cond) end]
}
# The lifetime of a condition in words (lifetime.txt) and as paths.txt's lifetime_s value.
proc life_words {cond} {
  upvar #0 life life cross cross oldest oldest age_s age_s dly dly fresh fresh guard guard
  if {$life($cond) == {}} {
    return [format "beyond %s (D stays below %.2f x fresh up to %s: D %+.2f %%)" [age_words $age_s($oldest($cond))] \
              $guard $oldest($cond) [expr {100.0 * ($dly($oldest($cond)) / $dly($fresh) - 1)}]]
  }
  return [format "%.4g s = %.3f years (D reaches %.2f x fresh between %s and %s, interpolated in t^(1/6))" \
            $life($cond) [expr {$life($cond) / 31557600.0}] $guard {*}$cross($cond)]
}
proc life_value {cond} {
  upvar #0 life life oldest oldest age_s age_s
  if {$life($cond) == {}} { return beyond_[age_tag $age_s($oldest($cond))] }
  return [format %.6g $life($cond)]
}

# (e) reports
# The table rows: fresh, then per condition a heading {cond <condition>} and its scenarios by age.
proc grouped {} {
  set rows [list $::fresh]
  foreach cond $::conditions { lappend rows [list cond $cond] {*}[lrange $::seq($cond) 1 end] }
  return $rows
}
set f [open [file join $::outdir lifetime.txt] w]
puts $f "Mural NBTI lifetime of pipeline (OpenSTA, ideal clock, clock slew $::clock_slew_ps ps)"
puts $f "setup arcs in library: [expr {$has_setup ? {yes} : {no (reg-to-reg set_max_delay = period)}}]"
puts $f "fresh worst path delay D = arrival + setup = [ps $d_fresh] ps"
puts $f "clock period = $guard x D = $period ps"
puts $f ""
puts $f "setup (worst max-delay reg-to-reg path; setup = library setup time at its endpoint, slack = period - D):"
puts $f [format "%-8s %10s %11s %8s %9s %9s %8s %9s  %s" \
           corner age_s arrival_ps arr_+% setup_ps D_ps D_+% slack_ps path]
foreach c [grouped] {
  if {[string match "cond *" $c]} { puts $f "[lindex $c 1]:"; continue }
  puts $f [format "%-8s %10d %11s %8.2f %9s %9s %8.2f %9s  %s -> %s" $c $age_s($c) \
             [ps $arr($c)] [expr {100.0 * ($arr($c) / $arr($fresh) - 1)}] [ps $setup($c)] \
             [ps $dly($c)] [expr {100.0 * ($dly($c) / $dly($fresh) - 1)}] \
             [ps $slack($c)] $start($c) $end($c)]
}
puts $f ""
if {$has_hold} {
  puts $f "hold (worst min-delay reg-to-reg path at every age; hold = library hold time at its endpoint, slack = arrival - hold):"
  puts $f [format "%-8s %10s %11s %9s %9s  %-8s  %s" corner age_s arrival_ps hold_ps slack_ps status path]
  foreach c [grouped] {
    if {[string match "cond *" $c]} { puts $f "[lindex $c 1]:"; continue }
    lassign $hold($c) ha hm hs hst hen he
    puts $f [format "%-8s %10d %11s %9s %9s  %-8s  %s -> %s (%s)" $c $age_s($c) [ps $ha] [ps $hm] [ps $hs] \
               [expr {$hs >= 0 ? "met" : "VIOLATED"}] $hst $hen $he]
  }
} else {
  puts $f "hold: not checked (no hold_rising arcs in the library)"
}
puts $f ""
puts $f "worst path ($fresh): $route($fresh)"
foreach c $::check_scenarios {
  lassign [lindex $check_pins($c) end] p a s e
  puts $f "transistor-level check path ($c): [lindex $check_pins($c) 0 0] -> $p, arrival $a ps ($e)"
  foreach e2 {rise fall} {
    lassign $check_setup($c,$e2) ca cs cl
    puts $f [format "  at %s, data %s: arrival %s ps + setup %s ps = %s ps (slack %s ps)" $check_end $e2 \
               [ps $ca] [ps $cs] [ps [expr {$ca + $cs}]] [ps $cl]]
  }
}
puts $f ""
puts $f "lifetime per ageing condition (fresh, then the condition's scenarios by age; clock period $period ps):"
foreach cond $::conditions { puts $f "lifetime $cond: [life_words $cond]" }
close $f

set f [open [file join $::outdir paths.txt] w]
puts $f "# Mural pipeline STA paths, times in ps. corner lines: worst reg-to-reg path per corner;"
puts $f "# pin lines: the worst path ending at $check_end (stage 1, timed by mural path), pin by pin,"
puts $f "# in corners [join $::check_scenarios { and }]; check_end lines: at $check_end per data edge, arrival, setup"
puts $f "# (library setup time, OpenSTA's margin) and path_ps = arrival + setup; sta_worst=yes on the edge"
puts $f "# of the pin lines. hold lines: the worst min-delay reg-to-reg path per corner (hold=unchecked"
puts $f "# when the library has no hold arcs). lifetime lines: per ageing condition, the age in s at"
puts $f "# which D = arrival + setup reaches $guard x fresh along fresh and the condition's scenarios, or"
puts $f "# beyond_<oldest age>; lifetime_s=: the first (worst) condition's, [lindex $::conditions 0]."
foreach c $scenarios {
  puts $f "corner=$c arrival_ps=[ps $arr($c)] startpoint=$start($c) endpoint=$end($c) slack_ps=[ps $slack($c)] setup_ps=[ps $setup($c)] path_ps=[ps $dly($c)]"
}
foreach c $scenarios {
  if {$has_hold} {
    lassign $hold($c) ha hm hs hst hen he
    puts $f "corner=$c hold=[expr {$hs >= 0 ? "met" : "violated"}] hold_arrival_ps=[ps $ha] hold_ps=[ps $hm] hold_slack_ps=[ps $hs] startpoint=$hst endpoint=$hen edge=$he"
  } else {
    puts $f "corner=$c hold=unchecked"
  }
}
foreach c $::check_scenarios {
  foreach p $check_pins($c) {
    lassign $p pin a s e
    puts $f "corner=$c pin=$pin arrival_ps=$a slew_ps=$s edge=$e"
  }
  set worst_edge [lindex $check_pins($c) end 3]
  foreach e {rise fall} {
    lassign $check_setup($c,$e) ca cs cl
    puts $f "corner=$c check_end=$check_end edge=$e arrival_ps=[ps $ca] setup_ps=[ps $cs] path_ps=[ps [expr {$ca + $cs}]] slack_ps=[ps $cl] sta_worst=[expr {$e eq $worst_edge ? "yes" : "no"}]"
  }
}
foreach cond $::conditions {
  puts $f "lifetime condition=$cond lifetime_s=[life_value $cond] period_ps=$period"
}
puts $f "lifetime_s=[life_value [lindex $::conditions 0]] period_ps=$period"
close $f

puts "lifetime.tcl: period $period ps, lifetime [join [lmap cond $::conditions {list $cond [life_value $cond]}] {, }], outputs in $::outdir"
