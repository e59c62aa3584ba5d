foreach name {CHECK_LIBS CHECK_ODB CHECK_SPEF CHECK_SDC CHECK_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach path [concat $::env(CHECK_LIBS) $::env(CHECK_ODB) $::env(CHECK_SPEF) $::env(CHECK_SDC)] {
  if {![file isfile $path] || [file size $path] == 0} {
    error "$path is missing or empty"
  }
}

# one corner per session
foreach lib $::env(CHECK_LIBS) {
  read_liberty $lib
}
read_db $::env(CHECK_ODB)
read_sdc $::env(CHECK_SDC)
if {[llength [all_clocks]] == 0} {
  error "no clock in $::env(CHECK_SDC)"
}
set_propagated_clock [all_clocks]
read_spef $::env(CHECK_SPEF)

# the figures are defined with this derate, whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the tree's dummy loads drive nothing, so they are the only drivers left without parasitics
with_output_to_variable unannotated { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers} $unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $unannotated -> partial]} {
  error "unread parasitic annotation report"
}
if {$partial != 0} {
  error "$partial drivers are partly without parasitics"
}
foreach line [split $unannotated "\n"] {
  set pin [string trim $line]
  if {$pin eq "" || [string match "Found *" $pin]} {
    continue
  }
  set iterm [[ord::get_db_block] findITerm $pin]
  if {$iterm eq "NULL"} {
    error "unread unannotated driver $pin"
  }
  set net [$iterm getNet]
  if {$net ne "NULL" && [$net getITermCount] + [$net getBTermCount] > 1} {
    error "$pin has loads but no parasitics"
  }
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path: worst slack $slack"
  }
}
puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]

set out $::env(CHECK_OUT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $out.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $out.hold.rpt
report_check_types -violators > $out.violators.rpt
check_setup -verbose > $out.check_setup.rpt

# routing rules and antennas on the database as written, fill included
if {[info exists ::env(CHECK_LAYOUT)] && $::env(CHECK_LAYOUT)} {
  file delete $out.drc.rpt
  drt::check_drc -output_file $out.drc.rpt
  if {![file exists $out.drc.rpt]} {
    error "check_drc wrote no report"
  }
  set category [[ord::get_db_block] findMarkerCategory DRC]
  if {$category eq "NULL"} {
    error "check_drc left no markers"
  }
  set markers [$category getMarkerCount]
  set stream [open $out.drc.rpt]
  set listed [regexp -all -line {^violation type:} [read $stream]]
  close $stream
  if {$listed != $markers} {
    error "check_drc listed $listed violations against $markers markers"
  }
  puts "drc = $markers"

  set antennas [check_antennas -report_file $out.antenna.rpt]
  if {![string is integer -strict $antennas]} {
    error "unread antenna check: $antennas"
  }
  puts "antenna_nets = $antennas"

  set cells 0
  set area 0.0
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
      continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  set die [[ord::get_db_block] getDieArea]
  puts "cells = $cells"
  puts [format "cell_area_um2 = %.1f" $area]
  puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
}
