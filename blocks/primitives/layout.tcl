# ----------------------------------------------------------------------------
# layout.tcl    Layouts of the primitive test cells, in Magic batch
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

# Ring sizes of a cell: its own entry ring_CELL, else the shared one
proc ring_size {name} {
    global sizes
    if {[dict exists $sizes ring_$name]} {
        return [dict get $sizes ring_$name]
    }
    return [dict get $sizes ring]
}

# Top cell NAME: the core cell, an n-well ring around it where WELL is
# set, a substrate ring around all, and the port labels given as label
# and {layer x y} pairs
proc ringed {name core labels well} {
    set ring [ring_size $name]
    set ring_options [list -width [dict get $ring width] -pitch [dict get $ring pitch]]
    set clearance [dict get $ring clearance]
    set parts [list [dict get $core cell]]
    set box [grow [dict get $core bbox] $clearance]

    if {$well} {
        set nwell [primitives::nwell_ring::draw ${name}_well -box $box -net WELL \
            {*}$ring_options]
        lappend parts [dict get $nwell cell]
        lappend labels WELL [dict get $nwell ports WELL]
        set box [grow [dict get $nwell bbox] $clearance]
    }
    set substrate [primitives::substrate_ring::draw ${name}_substrate -box $box \
        -net SUB {*}$ring_options]
    lappend parts [dict get $substrate cell]
    lappend labels SUB [dict get $substrate ports SUB]

    primitives::new_cell $name
    foreach part $parts {
        getcell $part child 0 0 parent 0 0
    }
    set index 1
    foreach {label place} $labels {
        primitives::pin $label {*}$place $index
        incr index
    }
}

# Distance from a core's bounding box to the middle of its substrate ring,
# where no n-well ring lies between
proc ring_inset {name} {
    set ring [ring_size $name]
    return [expr {[dict get $ring clearance] + [dict get $ring width] / 2.0}]
}

# Label and place pairs for the named ports of a drawn core
proc port_labels {core ports} {
    return [concat {*}[lmap port $ports {list $port [dict get $core ports $port]}]]
}

# Mirror, for PMOS in an n-well ring
proc mirror_cell {name} {
    global sizes
    set size [dict get $sizes $name]
    set mirror [primitives::hv_mirror::draw ${name}_core {*}$size]
    set labels [list IN [dict get $mirror ports DA]]

    # Outputs B, C and on are OUT, OUT2 and on
    set output 1
    foreach port [lsort [dict keys [dict get $mirror ports] D?]] {
        if {$port eq "DA"} {
            continue
        }
        set label [expr {$output == 1 ? "OUT" : "OUT$output"}]
        lappend labels $label [dict get $mirror ports $port]
        incr output
    }
    lappend labels S [dict get $mirror ports S]
    ringed $name $mirror $labels [expr {[dict get $size type] eq "pmos"}]
}

# Common-centroid pair, for PMOS in an n-well ring
proc pair_cell {name} {
    global sizes
    set size [dict get $sizes $name]
    set pair [primitives::cc_pair::draw ${name}_core {*}$size]
    set labels [port_labels $pair {DA DB GA GB S}]
    ringed $name $pair $labels [expr {[dict get $size type] eq "pmos"}]
}

# Capacitor array in a substrate ring, its dummy net tied to the ring by
# a Metal1 strap from the array's tie point down to the ring
proc capacitor_cell {name} {
    global sizes
    set array [primitives::cmim_array::draw ${name}_core {*}[dict get $sizes $name]]
    set labels [port_labels $array {TOPA BOTA TOPB BOTB}]
    ringed $name $array $labels 0

    lassign [dict get $array ports D] layer x y
    set ring_middle [expr {[lindex [dict get $array bbox] 1] - [ring_inset $name]}]
    primitives::rect metal1 [expr {$x - 0.31}] $ring_middle [expr {$x + 0.31}] $y
}

# rppd array in a substrate ring; the dummy rail is tied to the ring on
# its west side, so the dummies sit on SUB
proc resistor_cell {name} {
    global sizes
    set array [primitives::rppd_array::draw ${name}_core {*}[dict get $sizes $name]]
    set labels [port_labels $array {A1 A2 B1 B2}]
    ringed $name $array $labels 0

    if {[dict exists $array ports D]} {
        lassign [dict get $array ports D] layer x y
        set ring_x [expr {[lindex [dict get $array bbox] 0] - [ring_inset $name]}]
        primitives::rect metal2 [expr {$ring_x - 0.15}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        primitives::via via1 $ring_x $y
    }
}

proc build {cell out} {
    global root
    lappend ::auto_path [file join $root primitives]
    package require primitives
    uplevel #0 [list source [file join $root blocks primitives sizes.tcl]]

    switch -glob -- $cell {
        mirror_* {mirror_cell $cell}
        pair_* {pair_cell $cell}
        resistor_* {resistor_cell $cell}
        capacitor_* {capacitor_cell $cell}
        default {error "no layout recipe for cell '$cell'"}
    }
    load $cell
    select top cell
    file mkdir [file dirname $out]
    gds write $out
}

# Magic exits 0 after a script error, so every failure exits 1 here
random seed 1
if {[catch {build $env(CELL) $env(GDS)} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
