# Magic DRC of a GDS
# Reads one GDS into Magic and checks one cell: magic -dnull -noconsole -rcfile <kit magicrc> tests/magic_drc_gds.tcl
# Environment: DRAW_GDS (GDS file), DRAW_CELL (top cell).
# Prints 'magic_drc CELL N' and one line a rule; any error exits 1 with a 'magic_drc: failed' line.

if {[catch {
    # Read the GDS and load its top cell
    gds read $env(DRAW_GDS)
    if {[lsearch -exact [cellname list allcells] $env(DRAW_CELL)] < 0} {
        error "cell $env(DRAW_CELL) not in $env(DRAW_GDS)"
    }
    load $env(DRAW_CELL) -silent

    # Check the whole cell, as layout/build.tcl does
    select top cell
    drc check
    drc catchup
    puts "magic_drc $env(DRAW_CELL) [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "[llength $boxes] x $why" }
} message]} {
    puts stderr "magic_drc: failed on $env(DRAW_CELL): $message"
    exit 1
}
quit -noprompt
