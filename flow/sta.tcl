# Timing of the routed cal_fsm at one Liberty corner (OpenSTA, `sta -exit flow/sta.tcl`):
# the flow's final netlist and its extracted parasitics, the project's SDC with the clock
# propagated through the built tree, and a 5 % derate (early 0.95, late 1.05) on cell and
# net delays of clock and data paths. Environment: FSM_LIB (one Liberty file), FSM_NETLIST
# (6_final.v), FSM_SPEF (6_final.spef), FSM_SDC (flow/cal_fsm.sdc).
read_liberty $::env(FSM_LIB)
read_verilog $::env(FSM_NETLIST)
link_design cal_fsm
read_sdc $::env(FSM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FSM_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# What the figures rest on: the parasitics' annotation; unclocked registers, unconstrained
# ports or endpoints, loops (check_setup warns; benches/fsm_flow.py fails on any warning in
# this log); and the worst paths.
report_parasitic_annotation
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4
# The figures (max: setup, recovery and the RDY bound; min: hold and removal).
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
