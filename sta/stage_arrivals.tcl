# file paths and settings come from the ULV_STA_* variables that ulv_netdelay.sta sets

read_liberty $::env(ULV_STA_LIBERTY)
read_verilog $::env(ULV_STA_VERILOG)
link_design $::env(ULV_STA_TOP)
set_cmd_units -capacitance pF -time ns -resistance kOhm
read_spef $::env(ULV_STA_SPEF)
set_delay_calculator $::env(ULV_STA_CALCULATOR)
report_parasitic_annotation -report_unannotated

# arrivals at every sink pin, one input slew after another
set_input_delay 0 [get_ports din]
set net [get_nets -of_objects [get_pins $::env(ULV_STA_DRIVER)]]
set sinks [get_pins -of_objects $net -filter "direction == input"]
foreach slew $::env(ULV_STA_SLEWS) {
  set_input_transition $slew [get_ports din]
  foreach pin $sinks {
    puts "ulv arrival $slew [get_full_name $pin]"
    report_arrival -digits 6 [get_full_name $pin]
  }
}
