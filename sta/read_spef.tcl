# file paths come from the ULV_STA_* variables that ulv_netdelay.sta sets

read_liberty $::env(ULV_STA_LIBERTY)
read_verilog $::env(ULV_STA_VERILOG)
link_design $::env(ULV_STA_TOP)
set_cmd_units -capacitance pF -time ns -resistance kOhm
read_spef $::env(ULV_STA_SPEF)

report_parasitic_annotation -report_unannotated

# driver load, and the driver's pi on both output edges
set driver [get_pins $::env(ULV_STA_DRIVER)]
set net [get_nets -of_objects $driver]
report_net -digits 6 [get_full_name $net]
set_input_transition 0.05 [all_inputs]
set driver_input [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
report_dcalc -from $driver_input -to $driver -digits 6

# sink arrivals, rising and falling at the sink
foreach pin [get_pins -of_objects $net -filter "direction == input"] {
  puts "sink [get_full_name $pin]"
  report_checks -unconstrained -rise_through $pin -digits 6 -fields {input_pin cap slew}
  report_checks -unconstrained -fall_through $pin -digits 6 -fields {input_pin cap slew}
}
