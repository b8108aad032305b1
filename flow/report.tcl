set work $::env(FLOW_WORK)
set results $work/results/ihp-sg13g2/alacrity_ctrl/base
set reports $work/reports/ihp-sg13g2/alacrity_ctrl/base
set logs $work/logs/ihp-sg13g2/alacrity_ctrl/base
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# A report that can't be read stops the script, so that no missing report reads as zero.
proc read_text {path} {
  if {![file readable $path]} {
    error "missing report: $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc figure {name value} {
  lappend ::figures "$name = $value"
}

# ROUTED DESIGN AT BOTH CORNERS
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK
# Setup with recovery and hold with removal, each at both corners, with the SDC's 5 % derate.
set slacks {}
foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack -$min_max -corner $corner]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      error "no $check path timed at the $corner corner"
    }
    figure ${check}_${corner}_ns [format %.3f $slack]
    lappend slacks $slack
  }
}
figure slack_ns [format %.3f [tcl::mathfunc::min {*}$slacks]]

report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
check_setup -verbose

# ELECTRICAL RULES
# The counts are valid only once report_check_types has run the limit checks.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]

# ANTENNA
set antenna [check_antennas]

# DETAILED ROUTING DRC
set route_drc [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]

# KLAYOUT DRC
set lyrdb [read_text $work/drc.lyrdb]
if {![regexp {<items\s*/?>} $lyrdb]} {
  error "no item list in $work/drc.lyrdb"
}
set layout_drc [regexp -all {<item>} $lyrdb]

foreach name {slew capacitance fanout antenna route_drc layout_drc} {
  set count [set $name]
  if {![string is integer -strict $count]} {
    error "$name count not read: '$count'"
  }
  figure ${name}_count $count
}
figure violations [expr {$slew + $capacitance + $fanout + $antenna + $route_drc + $layout_drc}]

# CELLS AND AREA
set metrics [read_text $logs/6_report.json]
if {![regexp {"finish__design__instance__count__stdcell":\s*([0-9]+)} $metrics -> cells]} {
  error "no standard-cell count in $logs/6_report.json"
}
if {![regexp {"finish__design__instance__area__stdcell":\s*([0-9.eE+-]+)} $metrics -> area]} {
  error "no standard-cell area in $logs/6_report.json"
}
figure cells $cells
figure area_um2 [format %.1f $area]

set channel [open $work/figures.txt w]
puts $channel [join $figures \n]
close $channel
