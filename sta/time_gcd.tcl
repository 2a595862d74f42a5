# ------------------------------------------------------------------
# time_gcd.tcl  gcd timed on kit flip-flops and own logic
# ------------------------------------------------------------------
# Run by prelay map-gcd in the run folder, with the file names in
# PRELAY_* variables. Each report follows a marker line, so that a
# report OpenSTA did not print is missed.

# ---- design ---------------------------------------------------------
read_liberty $::env(PRELAY_KIT_LIBERTY)
read_liberty $::env(PRELAY_LIBERTY)
read_verilog $::env(PRELAY_VERILOG)
link_design gcd
read_sdc $::env(PRELAY_SDC)

# ---- paths ----------------------------------------------------------
puts "prelay: max"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
puts "prelay: min"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4

# ---- load and transition limits -------------------------------------
puts "prelay: checks"
report_check_types -max_slew -max_capacitance -violators -digits 4

# ---- totals ---------------------------------------------------------
puts "prelay: worst_max"
report_worst_slack -max -digits 4
puts "prelay: worst_min"
report_worst_slack -min -digits 4
puts "prelay: tns"
report_tns -digits 4
puts "prelay: end"
