# labscaledloop xschem set-up
# Start xschem on the project's schematics from any folder and any clone:
#     LSL_KIT=sky130 xschem --rcfile <clone>/xschem/xschemrc <clone>/xschem/ota_fc.sch
# The kit comes from LSL_KIT, as for make's layout rule. The device symbols read its facts and sizes
# through xschem/device_lines.tcl, which this file loads.

# Find the project from this file's own place
set lsl_root [file dirname [file dirname [file normalize [info script]]]]

# Take the kit from the environment
if {![info exists env(LSL_KIT)] || $env(LSL_KIT) eq {}} {
    set kit_names [lmap path [lsort [glob -directory [file join $lsl_root kits] *.tcl]] {file rootname [file tail $path]}]
    puts stderr "lsl: set LSL_KIT to a kit of kits/ before starting xschem; the kits are: $kit_names"
    exit 1
}

# Look up symbols here, then in xschem's own devices (pins, labels, sources, code blocks)
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file join $lsl_root xschem]
append XSCHEM_LIBRARY_PATH :[file join $XSCHEM_SHAREDIR xschem_library devices]

# Write netlists under build/, never into the home folder
set netlist_dir [file join $lsl_root build xschem $env(LSL_KIT)]

# Load the kit facts and sizes that the device symbols read
source [file join $lsl_root xschem device_lines.tcl]
if {[catch {lsl::load $env(LSL_KIT)} message]} {
    puts stderr $message
    exit 1
}
