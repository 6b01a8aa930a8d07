# Build one cell
# Builds one cell's GDS in Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl
# Environment: LSL_KIT (kit name), LSL_CELL (cell script under layout/cells), LSL_GDS (output file).
# Any error, the library's own included, exits 1 with an 'lsl: build' line that the Makefile prints.

# Source the library inside the catch: an error outside it ends the script with exit code 0.
if {[catch {
    source [file join [file dirname [info script]] lsl.tcl]
    lsl::load_kit $env(LSL_KIT)
    # Refuse every size the kit's generators would not draw as given, before any cell is drawn
    set sizes [lsl::read_sizes $env(LSL_KIT)]
    source [file join $lsl::root layout cells $env(LSL_CELL).tcl]

    # Check DRC and write the GDS
    load $env(LSL_CELL) -silent
    select top cell
    drc check
    drc catchup
    # Print the count as it stands: 'drc list count total' returns one number.
    set errors [drc list count total]
    puts "lsl: Magic DRC of $env(LSL_CELL): $errors errors"

    # Write the DRC report beside the GDS for checks/magic_drc.sh: on SG13G2 sign-off runs only the
    # kit's KLayout deck, which misses wide-metal spacing (Mn.e), so Magic's rules stand in for it.
    file mkdir [file dirname $env(LSL_GDS)]
    set report [open [file rootname $env(LSL_GDS)].drc w]
    puts $report "magic_drc $env(LSL_CELL) $errors"
    foreach {why boxes} [drc listall why] { puts $report "[llength $boxes] x $why" }
    close $report
    gds write $env(LSL_GDS)
} message]} {
    puts stderr "lsl: build of $env(LSL_CELL) failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
