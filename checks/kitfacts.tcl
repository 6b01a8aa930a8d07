# Prints one kit fact so that checks outside Tcl read kits/KIT.tcl, the single source of kit facts.
# Usage: tclsh kitfacts.tcl KIT KEY...   A dict value prints as one "name value..." line per entry.

proc fail {message} {
    puts stderr "kitfacts: $message"
    exit 1
}

proc kit_file {name} {
    # A kit name is a bare word, so it cannot point outside kits/.
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { fail "bad kit name '$name'" }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set path [file join $root kits $name.tcl]
    if {![file exists $path]} { fail "unknown kit '$name' (no kits/$name.tcl)" }
    return $path
}

proc load_kit {name} {
    if {[catch {uplevel #0 [list source [kit_file $name]]} message]} { fail "kit '$name' does not load: $message" }
    if {![info exists ::kit]} { fail "kit '$name' defines no kit dict" }
    return $::kit
}

proc fact {kit name keys} {
    if {[catch {dict get $kit {*}$keys} value]} { fail "kit '$name' has no key '[join $keys { }]'" }
    return $value
}

# Tcl cannot tell a dict from a list, so a dict here is an even-length list whose keys are all names.
proc is_dict {value} {
    if {[catch {llength $value} count] || $count < 2 || $count % 2} { return 0 }
    foreach key [dict keys $value] {
        if {![regexp {^[A-Za-z_]} $key]} { return 0 }
    }
    return 1
}

proc print_fact {value} {
    if {![is_dict $value]} {
        puts $value
        return
    }
    dict for {name entry} $value { puts [concat [list $name] $entry] }
}

if {$argc < 2} { fail "usage: tclsh kitfacts.tcl KIT KEY..." }
set kit_name [lindex $argv 0]
print_fact [fact [load_kit $kit_name] $kit_name [lrange $argv 1 end]]
