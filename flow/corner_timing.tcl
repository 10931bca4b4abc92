set corner $::env(TERNEG_CORNER)
set results $::env(TERNEG_RESULTS)
set out $::env(TERNEG_TIMING_DIR)

# DESIGN AND PARASITICS
# One Liberty and one session for each corner, so no corner's clock latency reaches another's checks.
read_db $results/6_final.odb
read_liberty $::env(TERNEG_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation > $out/${corner}_parasitics.rpt

# CONSTRAINTS AS APPLIED
write_sdc -no_timestamp $out/${corner}_applied.sdc

# SLACK
report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4 > $out/${corner}_setup.rpt
report_worst_slack -max -digits 4 >> $out/${corner}_setup.rpt
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4 > $out/${corner}_hold.rpt
report_worst_slack -min -digits 4 >> $out/${corner}_hold.rpt

report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap input_pins} > $out/${corner}_paths.rpt
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap input_pins} >> $out/${corner}_paths.rpt
