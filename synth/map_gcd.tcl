# ------------------------------------------------------------------
# map_gcd.tcl  maps gcd onto kit flip-flops and own logic
# ------------------------------------------------------------------
yosys -import

if {$argc != 4} {
    error "usage: yosys -c synth/map_gcd.tcl -- KIT_LIBRARY OWN_LIBRARY DESIGN FOLDER"
}
lassign $argv kit own design folder

# ---- design ---------------------------------------------------------
# The control block assigns do_swap and do_sub in one state only, and
# Yosys warns of two latches that nothing reads and that are removed.
# Both warnings are logged as messages, and any other count fails.
logger -nowarn {Latch inferred for signal .*\\do_(swap|sub)'}
logger -expect log {Latch inferred for signal .*\\do_(swap|sub)'} 2

# The cells are read as blackboxes, because check needs their pin directions.
read_liberty -lib $kit
read_liberty -lib $own
read_verilog $design
synth -top gcd -flatten -noabc

# ---- flip-flops from the kit ----------------------------------------
dfflibmap -liberty $kit

# ---- logic from the own library -------------------------------------
# The default script runs scorr and dretime, which warn on the purely
# combinational logic left once the flip-flops are mapped.
abc -liberty $own -script "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf,{D};&put"
opt_clean -purge

# ---- checks ---------------------------------------------------------
# flatten leaves a $scopeinfo cell for each module that it dissolves.
delete {t:$scopeinfo}
check -assert -mapped

# ---- results --------------------------------------------------------
stat -liberty $kit -liberty $own
write_verilog -noattr $folder/gcd.v
select gcd
write_json -selected $folder/netlist.json
