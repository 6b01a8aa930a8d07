# Size checks
# lsl::read_sizes reads design/<kit>/sizes.tcl and refuses it, before anything is drawn or netlisted, if a
# size in it is not what the kit's Magic generators draw as given: a length that is not a decimal number,
# not finite, not above zero or outside the device's range in kits/<kit>.tcl, a count that is not a whole
# number above zero, or a transistor kind the kit lacks. The generators' own check procs move such a size
# to a limit or a default and draw on; this check stops instead, naming the file and the key. Both readers
# of the sizes call it: layout/build.tcl and xschem/device_lines.tcl. Plain Tcl: it needs only lsl::root
# and lsl::fact, which both readers define.

namespace eval lsl {
    # Each sized cell and the shape of its entry: lsl::check_<shape> checks it
    variable size_shapes {
        capcc_int1     capcc
        capcc_int2     capcc
        cmfb_sc        cmfb_sc
        diffpair_in    fet_row
        gate_inv       gate
        gate_nand2     gate
        gate_nor2      gate
        guardring_nfet nfet
        mirror_n112    mirror
        mirror_p112    mirror
        ota_fc         ota_fc
        switch_top     fet_row
        tgate_sw       tgate
    }
}

# Read a kit's sizes and check every entry; returns the sizes dict.
proc lsl::read_sizes {kit_name} {
    variable root
    set label design/$kit_name/sizes.tcl
    set path [file join $root $label]
    if {![file exists $path]} { error "lsl: no $label" }
    if {[catch {sizes_from $path} sizes]} { error "$label does not load: $sizes" }
    if {[catch {check_sizes $sizes} message]} { error "$label: $message" }
    return $sizes
}

# Source a sizes file inside this proc, so that its 'sizes' stays local.
proc lsl::sizes_from {path} {
    source $path
    if {![info exists sizes]} { error "it sets no 'sizes'" }
    return $sizes
}

# Check every cell's entry by its shape; a cell without a shape is refused.
proc lsl::check_sizes {sizes} {
    variable size_shapes
    if {[catch {dict size $sizes}]} { error "'sizes' is not a list of cells and entries" }
    dict for {cell entry} $sizes {
        if {![dict exists $size_shapes $cell]} {
            error "$cell has no size check (lsl::size_shapes in layout/prim/size_check.tcl)"
        }
        check_[dict get $size_shapes $cell] $cell $entry
    }
}

# ---- one value ----------------------------------------------------------------------------------

# Refuse an entry that is not a list of keys and values.
proc lsl::check_entry {path entry} {
    if {[catch {dict size $entry}]} { error "[join $path] '$entry' is not a list of keys and values" }
}

# One key of an entry; without a default the key is required.
proc lsl::entry_key {path entry key args} {
    if {[dict exists $entry $key]} { return [dict get $entry $key] }
    if {[llength $args]} { return [lindex $args 0] }
    error "[join [concat $path $key]] is missing"
}

# A length in um: a decimal number, finite and above zero. Tcl reads 0x10 as 16 and 010 as 8, so only
# plain decimal notation passes.
proc lsl::check_length {path value} {
    set where [join $path]
    if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $value]} { error "$where '$value' is not finite" }
    if {![regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$where '$value' is not a decimal number"
    }
    # Refuse an overflow: expr reads 1e400 as Inf
    set number [expr {double($value)}]
    if {[string match *Inf [expr {abs($number)}]]} { error "$where '$value' is not finite" }
    if {$number <= 0} { error "$where '$value' is not above zero" }
    return $number
}

# A count: a whole number above zero, in decimal digits.
proc lsl::check_count {path value} {
    set where [join $path]
    if {![regexp {^[+-]?(0|[1-9][0-9]*)$} $value]} { error "$where '$value' is not a whole number" }
    if {$value <= 0} { error "$where '$value' is not above zero" }
    return $value
}

# Every count of a dict of names and counts.
proc lsl::check_counts {path counts} {
    check_entry $path $counts
    dict for {name count} $counts { check_count [concat $path [list $name]] $count }
}

# A transistor kind of the kit, of the given polarity (n or p) if one is given.
proc lsl::check_kind {path kind {polarity {}}} {
    if {[catch {fact $kind wmin}]} { error "[join $path] '$kind' is no transistor of kit [fact name]" }
    if {$polarity ne {} && ![string match ${polarity}fet* $kind]} {
        error "[join $path] '$kind' is no ${polarity}fet"
    }
    return $kind
}

# ---- one device ---------------------------------------------------------------------------------

# A value within [low, high], or an error that names the limit.
proc lsl::check_range {path value low high what} {
    set v [check_length $path $value]
    if {$v < $low} { error "[join $path] '$value' is below $low um, the least $what the kit's generator draws" }
    if {$v > $high} { error "[join $path] '$value' is above $high um, the greatest $what the kit's generator draws" }
    return $v
}

# A transistor finger of the kit's kind: width and length within what its generator draws.
proc lsl::check_fet {kind wpath w lpath l} {
    set w [check_range $wpath $w [fact $kind wmin] [fact $kind wmax] "$kind width"]
    set l [check_range $lpath $l [fact $kind lmin] [fact $kind lmax] "$kind length"]

    # Refuse a finger past the generator's tap-spacing extent both ways: its check never returns
    set clearance [fact fet_tap_estimate clearance]
    set extent [fact fet_tap_estimate extent]
    if {min($w, $l) + 2 * $clearance > $extent} {
        error "[join $wpath] $w and [join $lpath] $l are both above [expr {$extent - 2 * $clearance}] um,\
            where the kit's $kind generator never returns"
    }
}

# A MIM plate: width and length within what the kit's generator draws.
proc lsl::check_mim {wpath w lpath l} {
    set limits [fact cap limits]
    check_range $wpath $w [dict get $limits wmin] [dict get $limits wmax] "MIM width"
    check_range $lpath $l [dict get $limits lmin] [dict get $limits lmax] "MIM length"
}

# One channel length for two kinds: the given one, or the longer minimum as lsl::pair_length draws it.
proc lsl::check_pair_length {nkind pkind l} {
    if {$l ne {}} { return $l }
    return [expr {max([fact $nkind lmin], [fact $pkind lmin])}]
}

# ---- one entry by its shape ---------------------------------------------------------------------

# A common-centroid MIM array: groups of units on rows x cols, plates w x l (the kit's unit by default).
proc lsl::check_capcc {cell entry} {
    check_entry $cell $entry
    check_counts [list $cell groups] [entry_key $cell $entry groups]
    foreach key {rows cols} { check_count [list $cell $key] [entry_key $cell $entry $key] }
    check_mim [list $cell w] [entry_key $cell $entry w [fact cap unit w]] \
        [list $cell l] [entry_key $cell $entry l [fact cap unit l]]
}

# The CMFB: sensing and sampling units of w x l, and a bank of transmission gates.
proc lsl::check_cmfb_sc {cell entry} {
    check_entry $cell $entry
    check_mim [list $cell w] [entry_key $cell $entry w] [list $cell l] [entry_key $cell $entry l]
    foreach key {sense sample} { check_count [list $cell $key] [entry_key $cell $entry $key] }
    check_tgate [list $cell switch] [entry_key $cell $entry switch]
}

# One row of fingers of one kind.
proc lsl::check_fet_row {cell entry} {
    check_entry $cell $entry
    set kind [check_kind [list $cell kind] [entry_key $cell $entry kind]]
    check_fet $kind [list $cell w] [entry_key $cell $entry w] [list $cell l] [entry_key $cell $entry l]
    check_count [list $cell fingers] [entry_key $cell $entry fingers]
}

# One nfet finger.
proc lsl::check_nfet {cell entry} {
    check_entry $cell $entry
    check_fet nfet [list $cell w] [entry_key $cell $entry w] [list $cell l] [entry_key $cell $entry l]
}

# A cascoded mirror: mirror and cascode fingers of one kind, unit fingers per step of the ratio.
proc lsl::check_mirror {cell entry} {
    check_entry $cell $entry
    set kind [check_kind [list $cell kind] [entry_key $cell $entry kind]]
    check_fet $kind [list $cell w] [entry_key $cell $entry w] [list $cell l] [entry_key $cell $entry l]
    check_fet $kind [list $cell cascode_w] [entry_key $cell $entry cascode_w] \
        [list $cell cascode_l] [entry_key $cell $entry cascode_l]
    set ratio [entry_key $cell $entry ratio]
    if {[catch {llength $ratio}]} { error "$cell ratio '$ratio' is not a list" }
    set i 0
    foreach step $ratio { check_count [list $cell ratio $i] $step; incr i }
    if {$i == 0} { error "$cell ratio is empty" }
    check_count [list $cell unit] [entry_key $cell $entry unit]
}

# An nfet and a pfet width at one channel length, of an nfet and a pfet kind (nfet and pfet by default).
proc lsl::check_cmos_pair {path entry} {
    check_entry $path $entry
    set nkind [check_kind [concat $path nkind] [entry_key $path $entry nkind nfet] n]
    set pkind [check_kind [concat $path pkind] [entry_key $path $entry pkind pfet] p]
    set l [check_pair_length $nkind $pkind [entry_key $path $entry l {}]]
    check_fet $nkind [concat $path wn] [entry_key $path $entry wn] [concat $path l] $l
    check_fet $pkind [concat $path wp] [entry_key $path $entry wp] [concat $path l] $l
}

# A transmission gate or a bank of them: fingers of the pair in parallel.
proc lsl::check_tgate {path entry} {
    check_cmos_pair $path $entry
    check_count [concat $path fingers] [entry_key $path $entry fingers]
}

# A static CMOS gate: one finger of the pair per input.
proc lsl::check_gate {cell entry} {
    check_cmos_pair $cell $entry
}

# The OTA: rows of one kind and size each, fingers per device.
proc lsl::check_ota_fc {cell entry} {
    check_entry $cell $entry
    set rows [entry_key $cell $entry rows]
    check_entry [list $cell rows] $rows
    dict for {row spec} $rows {
        set path [list $cell rows $row]
        check_entry $path $spec
        set kind [check_kind [concat $path kind] [entry_key $path $spec kind]]
        check_fet $kind [concat $path w] [entry_key $path $spec w] [concat $path l] [entry_key $path $spec l]
        check_counts [concat $path devices] [entry_key $path $spec devices]
    }
}
