# Kit cell extraction

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set out [file normalize $::env(KIT_CELLS_OUT)]
file mkdir $out/ext

foreach cell $::env(KIT_CELLS) {
    # Read the cell's own layout
    # A missing file would load as a new empty cell, so stop instead.
    if {![file exists $library/$cell.mag]} {
        puts stderr "no layout of $cell in $library"
        exit 1
    }
    load $library/$cell.mag
    select top cell

    # Extract devices, junctions and wiring capacitance, with no resistance
    extract path $out/ext
    extract all

    # Write the subcircuit, whose ports keep the kit netlist's order
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0.01
    ext2spice subcircuit top on
    ext2spice -p $out/ext -o $out/$cell.spice $cell
    puts "extracted $cell"
}
quit -noprompt
