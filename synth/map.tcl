# ------------------------------------------------------------------
# map.tcl  maps a design onto one Liberty library
# ------------------------------------------------------------------
yosys -import

if {$argc != 4} {
    error "usage: yosys -c synth/map.tcl -- LIBRARY DESIGN TOP FOLDER"
}
lassign $argv library design top folder

read_verilog $design
synth -top $top -flatten -noabc
# The default script runs scorr and dretime, which only suit sequential logic
# and make abc warn on a combinational design; they are left out here.
abc -liberty $library -script "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf,{D};&put"
opt_clean
stat -liberty $library
write_json $folder/netlist.json
