# env: ODB SPEF SDC LIB MODE (timing | power) [VCD SCOPE]
read_db $::env(ODB)
read_liberty $::env(LIB)
read_spef $::env(SPEF)
# port budgets from the tree's mean arrival; the SPEF again after the SDC's loads
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

if { $::env(MODE) == "timing" } {
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
} else {
  read_vcd -scope $::env(SCOPE) $::env(VCD)
  report_activity_annotation
  # registers from the RTL's bits (their names past synthesis)
  source $::env(ACTIVITY)
  set hits 0
  set cells [all_registers -cells]
  foreach cell $cells {
    regsub {\$.*$} [string map {\\ ""} [get_full_name $cell]] "" key
    if { [dict exists $activity $key] } {
      lassign [dict get $activity $key] density duty
      set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] -density $density -duty $duty
      incr hits
    }
  }
  puts "registers annotated $hits of [llength $cells]"
  report_power -digits 6
}
