# One corner a session, as the figures are judged.
set results $::env(CTRL_RESULTS)
set corner $::env(CTRL_CORNER)

read_liberty $::env(CTRL_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $::env(CTRL_REPORTS)/timing_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  >> $::env(CTRL_REPORTS)/timing_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  >> $::env(CTRL_REPORTS)/timing_$corner.rpt

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
