# labscaledloop layout library
# Layout primitives written once and parameterised by kits/<kit>.tcl. Source it inside Magic after the
# kit's magicrc: `source layout/lsl.tcl; lsl::load_kit sky130`. It sources every file in lsl::parts or
# stops with an error that names the missing one.

namespace eval lsl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit {}
    variable here {}

    # List the library's files in dependency order: folder, file, label
    variable parts {
        prim device      "one transistor"
        prim guardring   "guard ring"
        prim dealing     "common-centroid dealing"
        prim capcc       "common-centroid MIM array"
        prim fetrows     "transistor rows"
        prim diffpair    "differential pair"
        prim mirror      "cascoded current mirror"
        prim cmos_blocks "complementary blocks"
        prim tgate       "transmission gate"
        prim gate        "static CMOS gates"
        blocks ota_fc    "folded-cascode OTA"
        blocks cmfb_sc   "switched-capacitor CMFB"
        prim size_check  "size check"
    }
}

# Read the kit's facts: every primitive asks lsl::fact for them.
proc lsl::load_kit {name} {
    variable root
    variable kit
    set path [file join $root kits $name.tcl]
    if {![file exists $path]} { error "lsl: no kit file kits/$name.tcl" }
    source $path
    set lsl::kit $kit
}

# One kit fact by its keys, or an error that names them.
proc lsl::fact {args} {
    variable kit
    if {![dict exists $kit {*}$args]} { error "lsl: kit has no fact '$args'" }
    return [dict get $kit {*}$args]
}

# Round a length to the kit's manufacturing grid.
proc lsl::snap {v} {
    set g [fact grid]
    return [expr {round(double($v) / $g) * $g}]
}

# Paint one layer on a rectangle given in um.
proc lsl::rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0,$x1)}]]um [snap [expr {min($y0,$y1)}]]um \
        [snap [expr {max($x0,$x1)}]]um [snap [expr {max($y0,$y1)}]]um
    paint $layer
}

# A wire of a metal's width (or wider) centred on a horizontal or vertical segment.
proc lsl::wire {layer x0 y0 x1 y1 {width {}}} {
    if {$width eq {}} { set width [fact metal $layer width] }
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] \
                [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}

# Space a metal needs beside a wire of the given width: wide wires need more on some metals.
proc lsl::space_beside {metal width} {
    set space [fact metal $metal space]
    variable kit
    if {[dict exists $kit metal_wide $metal] && $width > [dict get $kit metal_wide $metal width]} {
        set space [expr {max($space, [dict get $kit metal_wide $metal space])}]
    }
    return $space
}

# Width a track needs so that a via lands on it with the kit's enclosure.
proc lsl::landing {lower upper} {
    set v [fact via [list $lower $upper]]
    set need [expr {[dict get $v size] + 2 * [dict get $v enclosure]}]
    return [expr {max($need, [fact metal $lower width], [fact metal $upper width])}]
}

# One contact between neighbouring metals at (x, y), with both metals enclosing it; a lone via (one
# that no wire continues) also grows its pads to the metals' minimum area. lone is 1 for both metals, or
# the list of metals whose pads no wire continues.
proc lsl::via {lower upper x y {lone 0}} {
    set v [fact via [list $lower $upper]]
    set h [expr {[dict get $v size] / 2.0}]
    foreach m [list $lower $upper] {
        set e [expr {max($h + [via_enclosure $lower $upper $m], [fact metal $m width] / 2.0)}]
        if {$lone eq "1" || $m in $lone} { set e [expr {max($e, sqrt([fact metal $m area]) / 2.0)}] }
        rect $m [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
    rect [dict get $v type] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Enclosure of a via by one of its metals: the kit's, or its own for the lower metal where the kit gives one.
proc lsl::via_enclosure {lower upper metal} {
    variable kit
    if {$metal eq $lower && [dict exists $kit via_lower_enclosure [list $lower $upper]]} {
        return [dict get $kit via_lower_enclosure [list $lower $upper]]
    }
    return [dict get [fact via [list $lower $upper]] enclosure]
}

# The metals from one to another in the kit's order, both included.
proc lsl::metal_range {from to} {
    set order [fact metal_order]
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i < 0 || $j < $i} { error "lsl: no metal range from $from to $to" }
    return [lrange $order $i $j]
}

# The next metal up from m.
proc lsl::metal_above {m} {
    set order [fact metal_order]
    set i [lsearch $order $m]
    if {$i < 0 || $i == [llength $order] - 1} { error "lsl: no metal above $m" }
    return [lindex $order $i+1]
}

# Contacts through every metal from one layer to another (either order) at (x, y). Pads grow to the
# metals' minimum area, except on the two end metals when wired is 1 (wires continue there).
proc lsl::via_stack {from to x y {wired 0}} {
    set order [fact metal_order]
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i < 0 || $j < 0} { error "lsl: via_stack between unknown metals $from $to" }
    if {$i > $j} { lassign [list $i $j] j i }
    set inner [lrange $order [expr {$i + 1}] [expr {$j - 1}]]
    for {set k $i} {$k < $j} {incr k} {
        via [lindex $order $k] [lindex $order [expr {$k + 1}]] $x $y [expr {$wired ? $inner : 1}]
    }
}

# Widest pad that lsl::via_stack with wired ends draws on one metal between two metals (either order), or 0
# if the stack has none there: a pad on a metal inside the stack grows to the metal's minimum area.
proc lsl::stack_pad {from to metal} {
    set order [fact metal_order]
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i > $j} { lassign [list $i $j] j i }
    set inside [expr {$metal in [lrange $order $i+1 $j-1]}]
    set pad 0
    for {set k $i} {$k < $j} {incr k} {
        set pair [lrange $order $k $k+1]
        if {$metal ni $pair} continue
        set v [fact via $pair]
        set pad [expr {max($pad, [dict get $v size] + 2 * [via_enclosure {*}$pair $metal], [fact metal $metal width])}]
        if {$inside} { set pad [expr {max($pad, sqrt([fact metal $metal area]))}] }
    }
    return $pad
}

# Order two metals from the kit's lowest up.
proc lsl::metal_order_compare {a b} {
    set order [fact metal_order]
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}

# A port label on a metal rectangle, made a port so that extraction keeps the name.
proc lsl::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    magic::port make
}

# Start a fresh cell and make it the edit cell. lsl::here remembers it, because Magic's 'self' follows the
# selection.
proc lsl::new_cell {name} {
    variable here
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    set here $name
}

# Run a script with another cell loaded, then come back to the edit cell.
proc lsl::inside {cell script} {
    variable here
    load $cell -silent
    set code [catch {uplevel 1 $script} result]
    load $here -silent
    return -code $code $result
}

# The selection's bounding box in internal units, whatever units the kit's set-up chose.
proc lsl::internal_bbox {} {
    set was [units]
    units internal
    set b [select bbox]
    units {*}$was
    return $b
}

# Bounding box, in um, of a layer inside a cell.
proc lsl::layer_bbox {cell layer} {
    inside $cell {
        select top cell
        select area $layer
        set b [internal_bbox]
        select clear
    }
    if {[lindex $b 0] == [lindex $b 2]} { error "lsl: no $layer in $cell" }
    return [lmap v $b {magic::i2u $v}]
}

# Bounding box, in um, of a whole cell.
proc lsl::cell_bbox {cell} {
    inside $cell {
        select top cell
        set b [lmap v [internal_bbox] {magic::i2u $v}]
        select clear
    }
    return $b
}

# Place a cell with its bounding box's lower-left corner at (x, y) um.
proc lsl::place {cell x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell
    select clear
}

# Place a cell so that its own coordinates are the parent's (its ports keep their positions).
proc lsl::place_as_is {cell} {
    lassign [cell_bbox $cell] x0 y0
    place $cell $x0 $y0
}

# Source every part at global level, stopping at the first one missing.
proc lsl::source_parts {} {
    variable root
    variable parts
    foreach {folder file label} $parts {
        set path [file join $root layout $folder $file.tcl]
        if {![file exists $path]} { error "lsl: $label is missing: no layout/$folder/$file.tcl" }
        uplevel #0 [list source $path]
    }
}

lsl::source_parts
