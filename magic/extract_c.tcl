# ------------------------------------------------------------------
# extract_c.tcl  C-only extraction of kit cells with magic
# ------------------------------------------------------------------
# Run by make extract:
#   CELLS="..." OUT=build/extract magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/extract_c.tcl
# Reads each cell's layout from the kit's mag folder and writes
# OUT/CELL.spice: the devices with their drain and source geometry and the
# capacitance of every net to every other and to the substrate, without
# resistance. The .ext files go to OUT too (extract path), since magic
# otherwise writes them beside the layout, inside the kit.

proc fail {text} {
    puts stderr "extract_c: $text"
    exit 1
}

foreach name {CELLS OUT PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set out [file normalize $::env(OUT)]
set layouts [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
file mkdir $out

foreach cell $::env(CELLS) {
    set layout [file join $layouts $cell.mag]
    if {![file exists $layout]} {
        fail "no layout $layout"
    }
    load $layout
    select top cell
    extract path $out
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice subcircuit top on
    ext2spice -p $out -o [file join $out $cell.spice]
    if {![file exists [file join $out $cell.spice]]} {
        fail "magic wrote no netlist for $cell"
    }
    puts "extract_c: wrote [file join $out $cell.spice]"
}
quit -noprompt
