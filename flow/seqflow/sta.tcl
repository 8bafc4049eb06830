# one corner a session: the netlist, the project's SDC and, after routing, the SPEF
read_liberty $::env(SEQFLOW_LIBERTY)
read_verilog $::env(SEQFLOW_NETLIST)
link_design doolatch_sequencer
read_sdc $::env(SEQFLOW_SDC)

if { $::env(SEQFLOW_SPEF) ne "" } {
  set_propagated_clock [all_clocks]
  read_spef $::env(SEQFLOW_SPEF)
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
