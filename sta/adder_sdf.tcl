# file paths come from the ULV_STA_* variables that ulv_netdelay.sta sets

read_liberty $::env(ULV_STA_LIBERTY)
read_verilog $::env(ULV_STA_VERILOG)
link_design $::env(ULV_STA_TOP)
set_cmd_units -capacitance pF -time ns
read_sdf $::env(ULV_STA_SDF)
report_annotated_delay

# the worst path again, from the annotated delays alone
set_input_delay 0 [all_inputs]
report_checks -unconstrained -path_delay max -digits 6 -format end
