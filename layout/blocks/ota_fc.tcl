# Folded-cascode OTA
# lsl::ota_fc draws the integrators' fully differential folded-cascode OTA from lsl::cmos_blocks: its nfet
# rows in a p-tap ring under its pfet rows in an n-tap ring, matched devices common-centroid in x in every
# row, a dummy finger at each row end. The topology lives here; the rows and their sizes are an argument.

namespace eval lsl {}

# Each device's channel type and its nets {S D G}: pfet input pair on the tail folding into nfet sinks on
# VCMFB, nfet cascodes up to the outputs, cascoded pfet output sources, and the bias network from IBIAS.
# Cascode the IBIAS diode and the VBP feed (KB0, KB1) so that B0 and B1 run at the sinks' VDS: the sinks
# then carry what IBIAS says, and the CMFB's VBIAS is the sinks' own gate voltage.
proc lsl::ota_fc_devices {} {
    return {
        T   {p VDD TAIL VBP}
        IP  {p TAIL FN INP}
        IN  {p TAIL FP INN}
        SP  {p VDD XP VBP}
        SN  {p VDD XN VBP}
        CP  {p XP OUTP VBPC}
        CN  {p XN OUTN VBPC}
        KP  {n FP OUTP VBNC}
        KN  {n FN OUTN VBNC}
        QP  {n VSS FP VCMFB}
        QN  {n VSS FN VCMFB}
        B0  {n VSS DB0 IBIAS}
        B1  {n VSS DB1 IBIAS}
        KB0 {n DB0 IBIAS VBNC}
        KB1 {n DB1 VBP VBNC}
        B2  {n VSS VBPC IBIAS}
        B3  {n VSS VBNC VBNC}
        BP0 {p VDD VBP VBP}
        BP1 {p VDD VBPC VBPC}
        BP2 {p VDD VBNC VBP}
    }
}

# The ports in the schematic's order, and the inner nets that get a label.
proc lsl::ota_fc_ports {} { return {INP INN OUTP OUTN VCMFB IBIAS VDD VSS} }
proc lsl::ota_fc_inner {} { return {TAIL FP FN XP XN VBP VBPC VBNC DB0 DB1} }

# The device of every finger along a row of {device fingers}: two devices of equal count (a matched pair)
# in lsl::diffpair's ABBA order, any other mix dealt by lsl::common_centroid_grid.
proc lsl::ota_fc_order {devices} {
    set counts [dict values $devices]
    if {[dict size $devices] == 2 && [lindex $counts 0] == [lindex $counts 1]} {
        lassign [dict keys $devices] a b
        return [lmap side [diffpair_sequence [lindex $counts 0] ABBA] {expr {$side eq "A" ? $a : $b}}]
    }
    return [lindex [common_centroid_grid $devices 1 [tcl::mathop::+ {*}$counts]] 0]
}

# The OTA in cell name. sizes holds rows: row name -> {kind w l devices {device fingers ...}}, each row
# of one channel type, every device in exactly one row; rows keep their order, lowest first, in their
# block. Returns the ports name -> {layer x y}.
proc lsl::ota_fc {name sizes} {
    set table [ota_fc_devices]
    set rows [dict create n {} p {}]
    set placed {}

    # Turn each row into fingers {S D G}
    dict for {row spec} [dict get $sizes rows] {
        set devices [dict get $spec devices]
        set types [lsort -unique [lmap d [dict keys $devices] {
            if {![dict exists $table $d]} { error "lsl::ota_fc: row $row has device $d, which the OTA has not" }
            if {$d in $placed} { error "lsl::ota_fc: device $d is in two rows" }
            lappend placed $d
            lindex [dict get $table $d] 0
        }]]
        if {[llength $types] != 1} { error "lsl::ota_fc: row $row mixes nfets and pfets" }
        set fingers [lmap d [ota_fc_order $devices] {lrange [dict get $table $d] 1 3}]
        dict lappend rows $types [list [dict get $spec kind] [dict get $spec w] [dict get $spec l] $fingers]
    }
    set missing [lmap d [dict keys $table] {expr {$d in $placed ? [continue] : $d}}]
    if {$missing ne {}} { error "lsl::ota_fc: no row has device(s) $missing" }

    # Join the nets that both blocks carry
    set nets [dict create n {} p {}]
    dict for {d at} $table {
        lassign $at type s dr g
        dict lappend nets $type $s $dr $g
    }
    set joins [lsort -unique [lmap net [dict get $nets n] {
        expr {$net in [dict get $nets p] && $net ni {VSS VDD} ? $net : [continue]}
    }]]

    # Draw both blocks, the inner nets labelled
    set ports [cmos_blocks $name [dict get $rows n] [dict get $rows p] $joins {} [ota_fc_inner]]
    if {[lsort [dict keys $ports]] ne [lsort [ota_fc_ports]]} {
        error "lsl::ota_fc: drew ports [lsort [dict keys $ports]], not [lsort [ota_fc_ports]]"
    }
    return $ports
}
