# ------------------------------------------------------------------
# time_sdf.tcl  repeated line timed again from its written SDF
# ------------------------------------------------------------------

# ---- design ---------------------------------------------------------
read_liberty $::env(PRELAY_LIBERTY)
read_verilog $::env(PRELAY_VERILOG)
link_design line
read_sdf $::env(PRELAY_SDF)
set_input_transition $::env(PRELAY_SLEW) [get_ports in]

# ---- paths ----------------------------------------------------------
puts "prelay: rise"
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4
puts "prelay: fall"
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4
puts "prelay: end"
