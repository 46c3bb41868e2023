# ==============================================================================
# final_timing.tcl  mahix_seq timing at one Liberty corner
# ==============================================================================

foreach name {SEQ_ODB SEQ_SPEF SEQ_SDC SEQ_LIB} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts "error: $name names no file"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_db      $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc     $::env(SEQ_SDC)
read_spef    $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "worst slack max: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "worst slack min: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit 0
