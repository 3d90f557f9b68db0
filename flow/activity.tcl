# The activity comes from the logic bench run on this netlist at mid-scale, so
# every pin is annotated from simulation and none from a stated default. The
# netlist is written here because 6_final.v does not exist until after this step.
set activity_netlist $::env(RESULTS_DIR)/6_activity.v
set activity_vcd $::env(RESULTS_DIR)/6_activity.vcd
write_verilog $activity_netlist -remove_cells [find_physical_only_masters]

# a failed simulation stops the step, and with it the flow
exec env PYTHONPATH=$::env(KABRU_ROOT) $::env(KABRU_PYTHON) -m kabru.logic activity \
  $activity_netlist $activity_vcd >& $::env(LOG_DIR)/6_activity.log

read_vcd -scope kabru_logic_tb/decoder $activity_vcd
report_activity_annotation -report_unannotated > $::env(REPORTS_DIR)/6_activity.rpt
