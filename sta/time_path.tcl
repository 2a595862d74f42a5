# ------------------------------------------------------------------
# time_path.tcl  repeated line timed from SPEF, then from its SDF
# ------------------------------------------------------------------
# Run by prelay check-paths in the line's folder, with the file names
# and the input transition in PRELAY_* variables. Each report follows a
# marker line, so that a report OpenSTA did not print is missed.

# ---- design with SPEF -----------------------------------------------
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

# ---- fresh design with the written SDF --------------------------------
# Linking the design again drops the SPEF, so every delay below comes
# from the SDF, which the annotation report confirms arc by arc.
write_sdf -digits 6 -no_timestamp $::env(PRELAY_SDF)
read_verilog $::env(PRELAY_VERILOG)
link_design line
read_sdf $::env(PRELAY_SDF)
set_input_transition $::env(PRELAY_SLEW) [get_ports in]
puts "prelay: annotated"
report_annotated_delay -cell -net
puts "prelay: sdf_rise"
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4
puts "prelay: sdf_fall"
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4
puts "prelay: end"
