# ============================================================================
# sta.tcl  worst slacks of the routed lerset_logic at one corner
# ============================================================================
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design lerset_logic
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

puts "== annotation"
report_parasitic_annotation
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay min_max -group_path_count 4 -digits 4
puts "== end"
