# Device lines
# The project's device symbols (xschem/devices/*.sym) end their SPICE line with [lsl::fet ...] or
# [lsl::mim ...], so that one schematic serves every kit: model names and the way a kit spells a size come
# from kits/<kit>.tcl, sizes from design/<kit>/sizes.tcl, checked by layout/prim/size_check.tcl as the layout
# checks them. xschemrc sources this file and calls lsl::load.
#
# A lookup that fails prints an 'lsl:' line on stderr and puts LSL_ERROR in the netlist: xschem turns an
# error inside tcleval() into a bare '?' and carries on, so xschem/netlist.sh fails on either.

namespace eval lsl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_name {}
    variable kit {}
    variable sizes {}
    # Devices looked up so far, {cell device} pairs, for lsl::unplaced
    variable placed {}
}

# Read the kit's facts and sizes
proc lsl::load {name} {
    variable root
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "lsl: bad kit name '$name'" }
    set kit_file [file join $root kits $name.tcl]
    if {![file exists $kit_file]} {
        set names [lmap path [lsort [glob -nocomplain -directory [file join $root kits] *.tcl]] {
            file rootname [file tail $path]
        }]
        error "lsl: unknown kit '$name' (no kits/$name.tcl); the kits are: $names"
    }
    # Source the kit inside this proc: its 'kit' stays local.
    source $kit_file
    set lsl::kit $kit
    set lsl::kit_name $name
    set lsl::placed {}

    # Refuse every size the layout would refuse, with the layout's own check
    set check [file join $root layout prim size_check.tcl]
    if {![file exists $check]} { error "lsl: size check is missing: no layout/prim/size_check.tcl" }
    uplevel #0 [list source $check]
    set lsl::sizes [read_sizes $name]
}

# One kit fact by its keys, or an error that names them
proc lsl::fact {args} {
    variable kit
    variable kit_name
    if {![dict exists $kit {*}$args]} { error "kit $kit_name has no fact '$args'" }
    return [dict get $kit {*}$args]
}

# One entry of a cell's sizes, or an error that names it
proc lsl::sized {cell args} {
    variable sizes
    variable kit_name
    if {![dict exists $sizes $cell {*}$args]} {
        error "design/$kit_name/sizes.tcl has no '[join [concat $cell $args] { }]'"
    }
    return [dict get $sizes $cell {*}$args]
}

# One channel length for a switch's two kinds: the longer minimum length, as lsl::pair_length draws it
proc lsl::pair_length {kinds} {
    return [tcl::mathfunc::max {*}[lmap kind $kinds {fact $kind lmin}]]
}

# Size of an ota_fc device: its row's kind, w and l, and its fingers; a row's dummy has one finger at
# each end of the row.
proc lsl::size_ota_fc {device row} {
    set rows [sized ota_fc rows]
    if {$device eq "dummy"} {
        set entry [sized ota_fc rows $row]
        return [dict create kind [dict get $entry kind] w [dict get $entry w] l [dict get $entry l] m 2]
    }
    dict for {name entry} $rows {
        if {[dict exists $entry devices $device]} {
            return [dict create kind [dict get $entry kind] w [dict get $entry w] l [dict get $entry l] \
                m [dict get $entry devices $device]]
        }
    }
    error "no row of ota_fc in design/$lsl::kit_name/sizes.tcl holds device '$device'"
}

# Size of a cmfb_sc device: the sensing and sampling capacitors, the dummy ring, the switches and the
# switch rows' dummies. The units stand in two rows (P side, N side) of sense + sample columns; the ring
# around R x C units holds 2 (R + C) + 4.
proc lsl::size_cmfb_sc {device polarity} {
    set w [sized cmfb_sc w]
    set l [sized cmfb_sc l]
    switch -- $device {
        sense - sample {
            return [dict create kind cap w $w l $l m [sized cmfb_sc $device]]
        }
        ring {
            set columns [expr {[sized cmfb_sc sense] + [sized cmfb_sc sample]}]
            return [dict create kind cap w $w l $l m [expr {2 * (2 + $columns) + 4}]]
        }
        switch - dummy {
            # Take the kinds as lsl::tgate does: nfet and pfet unless the sizes name others.
            set switch [dict merge {nkind nfet pkind pfet} [sized cmfb_sc switch]]
            set kind [dict get $switch ${polarity}kind]
            set length [pair_length [list [dict get $switch nkind] [dict get $switch pkind]]]
            set fingers [expr {$device eq "dummy" ? 2 : [dict get $switch fingers]}]
            return [dict create kind $kind w [dict get $switch w$polarity] l $length m $fingers]
        }
    }
    error "cmfb_sc has no device '$device' (sense, sample, ring, switch or dummy)"
}

# Size of a switch_top device: the switch's fingers, or the row's dummy, one finger at each end of the row.
proc lsl::size_switch_top {device polarity} {
    set switch [sized switch_top]
    switch -- $device {
        switch - dummy {
            set fingers [expr {$device eq "dummy" ? 2 : [dict get $switch fingers]}]
            return [dict create kind [dict get $switch kind] w [dict get $switch w] l [dict get $switch l] m $fingers]
        }
    }
    error "switch_top has no device '$device' (switch or dummy)"
}

# Look up a device's size and record it as placed
proc lsl::size {cell device {row {}} {polarity {}}} {
    variable placed
    if {[info commands ::lsl::size_$cell] eq {}} { error "no sizes for cell '$cell' in the schematics" }
    set size [size_$cell $device [expr {$cell eq "ota_fc" ? $row : $polarity}]]
    lappend placed [list $cell $device $row]
    return $size
}

# Spell a size the kit's way, then the finger count
proc lsl::spell {format w l m} {
    return "[format $format $w $l] m=$m"
}

# Report a failed lookup where xschem cannot lose it
proc lsl::failed {what message} {
    puts stderr "lsl: $what: $message"
    return LSL_ERROR
}

# The model and size of a transistor; polarity n or p is the symbol's, and must match the kind.
proc lsl::fet {polarity cell device {row {}}} {
    if {[catch {
        set size [size $cell $device $row $polarity]
        set kind [dict get $size kind]
        if {![string match ${polarity}fet* $kind]} {
            error "a ${polarity}fet symbol holds a $kind"
        }
        set line "[fact $kind device] [spell [fact spice fet] [dict get $size w] [dict get $size l] \
            [dict get $size m]]"
    } message]} {
        return [failed "$cell $device" $message]
    }
    return $line
}

# The model and size of a MIM capacitor
proc lsl::mim {cell device} {
    if {[catch {
        set size [size $cell $device]
        if {[dict get $size kind] ne "cap"} { error "a capacitor symbol holds a [dict get $size kind]" }
        set line "[fact cap device] [spell [fact spice cap] [dict get $size w] [dict get $size l] \
            [dict get $size m]]"
    } message]} {
        return [failed "$cell $device" $message]
    }
    return $line
}

# Devices of the cell's sizes that no symbol looked up: a row or device the schematic lacks
proc lsl::unplaced {cell} {
    variable placed
    set missing {}
    switch -- $cell {
        ota_fc {
            dict for {row entry} [sized ota_fc rows] {
                if {[lsearch -exact $placed [list ota_fc dummy $row]] < 0} { lappend missing "dummy of $row" }
                foreach device [dict keys [dict get $entry devices]] {
                    if {[lsearch -exact $placed [list ota_fc $device {}]] < 0} { lappend missing $device }
                }
            }
        }
        cmfb_sc {
            foreach device {sense sample ring switch dummy} {
                if {[lsearch -glob $placed [list cmfb_sc $device *]] < 0} { lappend missing $device }
            }
        }
        switch_top {
            foreach device {switch dummy} {
                if {[lsearch -glob $placed [list switch_top $device *]] < 0} { lappend missing $device }
            }
        }
    }
    return $missing
}
