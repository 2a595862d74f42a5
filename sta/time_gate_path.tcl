# ------------------------------------------------------------------
# time_gate_path.tcl  gate-loaded path timed without wire
# ------------------------------------------------------------------
# Run by prelay check-gate-paths in the path's folder, with the file
# names and the input transition in PRELAY_* variables. Each report
# follows a marker line, so that a report OpenSTA did not print is missed.

# ---- design ---------------------------------------------------------
read_liberty $::env(PRELAY_LIBERTY)
read_verilog $::env(PRELAY_VERILOG)
link_design gate_path
set_input_transition $::env(PRELAY_SLEW) [get_ports in]
set_load 0 [get_ports out]

# ---- paths ----------------------------------------------------------
puts "prelay: rise"
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4
puts "prelay: fall"
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -fields {slew capacitance input_pin} -digits 4

# ---- load and transition limits -------------------------------------
puts "prelay: checks"
report_check_types -max_capacitance -max_slew -violators
puts "prelay: end"
