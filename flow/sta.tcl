# flow/sta.tcl: reads the routed sequencer (6_final.odb, its SDC and the flow's extracted
# parasitics) at the slow and fast corners together and prints, for flow/run.py, lines
# "KG <key> <value>": each corner's worst setup and hold slack (the SDC carries the 5 % derate),
# the antenna violations, the core area and every standard cell used.
# Environment: KG_RESULTS (the flow's results folder), KG_SLOW_LIB, KG_FAST_LIB.

define_corners slow fast
read_liberty -corner slow $::env(KG_SLOW_LIB)
read_liberty -corner fast $::env(KG_FAST_LIB)
read_db   $::env(KG_RESULTS)/6_final.odb
read_sdc  $::env(KG_RESULTS)/6_final.sdc
read_spef $::env(KG_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Every endpoint must be timed: an unconstrained one would leave a path out of the slack.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap} -digits 3

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -digits 3
  report_checks -path_delay min -corner $corner -digits 3
  puts "KG setup_$corner [sta::worst_slack -max -corner $corner]"
  puts "KG hold_$corner [sta::worst_slack -min -corner $corner]"
}
puts "KG timed_endpoints [llength [sta::endpoints]]"

set block [ord::get_db_block]
puts "KG antenna_violations [check_antennas -verbose]"

set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "KG core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
set die [$block getDieArea]
puts "KG die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"

# Cells by master; physical-only masters (tap, fill, decap) apart from the logic.
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {![info exists count($name)]} {
    set count($name) 0
    set type($name) [$master getType]
  }
  incr count($name)
}
foreach name [lsort [array names count]] {
  puts "KG cell $name $type($name) $count($name)"
}
