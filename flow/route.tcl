# Routing check of the design after fill, and antennas.
set results $::env(CTRL_RESULTS)

read_db $results/6_final.odb
drt::check_drc -output_file $::env(CTRL_REPORTS)/final_drc.rpt
set antenna_nets [check_antennas -report_file $::env(CTRL_REPORTS)/final_antennas.rpt]

set drc 0
set report [open $::env(CTRL_REPORTS)/final_drc.rpt]
while {[gets $report line] >= 0} {
  if {[string match "violation type:*" $line]} {
    incr drc
  }
}
close $report

puts [format "route drc %d antenna %d" $drc $antenna_nets]
