# ---------------------------------------------------------------------------
# timing.tcl: slack and cells of the routed logic at one corner
# ---------------------------------------------------------------------------
# Run by benches/flow.py with FLOW_LIBS, FLOW_ODB, FLOW_SPEF and FLOW_SDC set.

# ---------------------------------------------------------------- load
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
# the SDC carries the 5% derate
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# ---------------------------------------------------------------- slack
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
# worst_slack_cmd gives seconds
puts "result setup_slack_ps [expr {1e12 * [sta::worst_slack_cmd max]}]"
puts "result hold_slack_ps [expr {1e12 * [sta::worst_slack_cmd min]}]"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# ---------------------------------------------------------------- power
# Default activities, as the flow's own reports use. design_power lists the
# design's internal, switching, leakage and total power first, in W.
report_power
puts "result power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"

# ---------------------------------------------------------------- cells
# Fillers, decaps and taps are physical only and not counted.
set block [ord::get_db_block]
set microns [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / $microns / $microns}]
}
set core [$block getCoreArea]
puts "result cells $cells"
puts "result area_um2 $area"
puts "result core_um2 [expr {[$core dx] * [$core dy] / $microns / $microns}]"
