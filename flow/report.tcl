# Routed kirs_sar at one library corner, for flow_report.py

read_liberty $::env(KIRS_LIBERTY)
read_verilog $::env(KIRS_NETLIST)
link_design kirs_sar
set ::clock_tree_built 1
read_sdc $::env(KIRS_SDC)
read_spef $::env(KIRS_SPEF)

puts "### annotation"
report_parasitic_annotation -report_unannotated

puts "### setup"
report_checks -path_delay max -digits 4

puts "### hold"
report_checks -path_delay min -digits 4

puts "### clock_to_output"
report_checks -path_delay max -fall_from [get_clocks clk] \
  -to [get_ports {ctl_pa[*] ctl_pb[*] ctl_na[*] ctl_nb[*]}] -digits 4
