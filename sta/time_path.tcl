# ------------------------------------------------------------------
# time_path.tcl  repeated line timed from Liberty and SPEF
# ------------------------------------------------------------------
# Run by prelay check-paths in the line's folder, with the file names
# and the input transition in PRELAY_* variables. Each report follows a
# marker line, so that a report OpenSTA did not print is missed.

# ---- design ---------------------------------------------------------
read_liberty $::env(PRELAY_LIBERTY)
read_verilog $::env(PRELAY_VERILOG)
link_design line
read_spef $::env(PRELAY_SPEF)
set_input_transition $::env(PRELAY_SLEW) [get_ports in]

# ---- paths ----------------------------------------------------------
puts "prelay: rise"
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4
puts "prelay: fall"
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4

# ---- load and transition limits -------------------------------------
puts "prelay: checks"
report_check_types -max_capacitance -max_slew -violators
puts "prelay: end"

# ---- delays for the annotated run -----------------------------------
write_sdf -digits 6 -no_timestamp $::env(PRELAY_SDF)
