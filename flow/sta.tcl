# ROUTED DESIGN
set results $::env(FLOW_RESULTS)
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design channel_logic
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# REPORTS
puts "corner $::env(FLOW_CORNER) $::env(FLOW_LIBERTY)"
report_units
puts "== parasitics"
report_parasitic_annotation -report_unannotated
puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 3
puts "== checks"
check_setup -verbose
puts "== end"
