# file paths and settings come from the ULV_STA_* variables that ulv_netdelay.sta sets

read_liberty $::env(ULV_STA_LIBERTY)
read_verilog $::env(ULV_STA_VERILOG)
link_design $::env(ULV_STA_TOP)
set_cmd_units -capacitance pF -time ns

# no clock, so every path is an unconstrained max path from an input port to an output port
set_input_delay 0 [all_inputs]
set_input_transition $::env(ULV_STA_SLEW) [all_inputs]
set_load -rise $::env(ULV_STA_LOAD_RISE) [all_outputs]
set_load -fall $::env(ULV_STA_LOAD_FALL) [all_outputs]

report_checks -unconstrained -path_delay max -sort_by_slack -group_path_count $::env(ULV_STA_PATHS) \
  -endpoint_path_count $::env(ULV_STA_PATHS) -digits 6 -fields {slew input_pin}
write_sdf -digits 6 -no_timestamp -no_version $::env(ULV_STA_SDF)
