# ------------------------------------------------------------------------------
# sta.tcl    Routed controller timed at one Liberty corner
# ------------------------------------------------------------------------------

set corner  $::env(LEWSTIM_CORNER)
set results $::env(LEWSTIM_RESULTS)
set report  $::env(LEWSTIM_REPORT)

# ---------------------------------------------------------------- design
read_liberty $::env(LEWSTIM_LIB)
read_db $results/6_final.odb

# The SDC places its port budgets on the tree's mean arrival, which needs the
# parasitics, and a set_load after read_spef is timed wrongly until the SPEF
# is read once more.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(LEWSTIM_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Restated so that the figures keep the 5 % derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- checks
proc count_lines {file pattern} {
  set handle [open $file]
  set found [regexp -all -line -- $pattern [read $handle]]
  close $handle
  return $found
}

check_setup -verbose > $report.check
set constraint_errors [count_lines $report.check {^\S}]

report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical
set electrical [count_lines $report.electrical {\(VIOLATED\)}]

report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap fanout} > $report.setup
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap fanout} > $report.hold

# ---------------------------------------------------------------- figures
set handle [open $report w]
puts $handle "corner                = $corner"
puts $handle "setup_slack_ns        = [format %.4f [worst_slack -max]]"
puts $handle "hold_slack_ns         = [format %.4f [worst_slack -min]]"
puts $handle "constraint_errors     = $constraint_errors"
puts $handle "electrical_violations = $electrical"
close $handle
