# Build one cell's GDS in Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl
# Environment: LSL_KIT (kit name), LSL_CELL (cell script under layout/cells), LSL_GDS (output file).
source [file join [file dirname [info script]] lsl.tcl]
if {[catch {
    lsl::load_kit $env(LSL_KIT)
    source [file join $lsl::root design $env(LSL_KIT) sizes.tcl]
    source [file join $lsl::root layout cells $env(LSL_CELL).tcl]
    load $env(LSL_CELL) -silent
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    puts "lsl: Magic DRC of $env(LSL_CELL): [lindex $n 0 1] errors"
    file mkdir [file dirname $env(LSL_GDS)]
    gds write $env(LSL_GDS)
} message]} {
    puts stderr "lsl: build of $env(LSL_CELL) failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
