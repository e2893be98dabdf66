# ----------------------------------------------------------------------------
# hv_mirror.tcl    hv MOS current mirror with end dummies
# ----------------------------------------------------------------------------

namespace eval primitives::hv_mirror {
    variable defaults {
        type     nmos
        w        2.0
        l        1.0
        fingers  2
        ratio    2
        dummies  1
        pattern  ""
        diode    1
    }

    # Diode straps from the row ends, in um
    variable diode_offset 0.55
}

proc primitives::hv_mirror::options {arguments} {
    variable defaults
    return [primitives::options hv_mirror $defaults $arguments]
}

proc primitives::hv_mirror::pattern_of {options} {
    return [primitives::pattern::mirror [dict get $options pattern] \
        [dict get $options fingers] [dict get $options ratio] [dict get $options dummies]]
}

# Draw the mirror as cell NAME in the current edit cell's library.
# Returns a dictionary with the pattern, the bounding box and, for each
# port, its layer and a point on it.
proc primitives::hv_mirror::draw {name args} {
    variable diode_offset
    dict with ::primitives::spacing {}

    set options [options $args]
    set type [dict get $options type]
    set rows [primitives::pattern::rows [pattern_of $options]]
    set letters [primitives::pattern::letters $rows]
    if {[lindex $letters 0] ne "A" || [llength $letters] < 2} {
        error "hv_mirror: the pattern must hold A and at least one output letter"
    }
    set diode [dict get $options diode]

    # A dummy has no gate via, because its gate is tied to its source on
    # Metal1 under the gate rail.
    set active [primitives::mos_device $type [dict get $options w] [dict get $options l] 1]
    set dummy [primitives::mos_device $type [dict get $options w] [dict get $options l] 0]

    set shape [primitives::mos_geometry $active]
    primitives::new_cell $name
    lassign [dict get $shape bbox] dx0 dy0 dx1 dy1
    lassign [dict get $shape G] gate_x gate_y
    lassign [primitives::columns $shape $rows $device_gap] pitch left right

    # Nets in strap order: source, drains, gate
    set nets [concat S $letters G]
    set straps [expr {[llength $rows] > 1}]
    lassign [primitives::rail_ends $left $right $straps [llength $nets] \
        [expr {$diode ? $diode_offset + 0.25 : 0.25}]] rail_left rail_right

    set ports [dict create]
    set rail_y [dict create]
    set row_bottom 0.0
    foreach row $rows {
        set row_letters [primitives::pattern::letters [list $row]]
        set row_nets [concat S $row_letters]
        set rail_count [llength $row_nets]
        set centre_y [expr {$row_bottom + $rail_count * $rail_height \
            + ($rail_count - 1) * $rail_gap + $rail_clear - $dy0}]

        # Rails below the row
        set rail_top [expr {$centre_y + $dy0 - $rail_clear}]
        dict for {net middle} [primitives::rails $row_nets $rail_top $rail_left $rail_right \
                $rail_height $rail_gap] {
            dict lappend rail_y $net $middle
        }

        # Devices and their strips
        set drains [dict create]
        foreach letter $row_letters {
            dict set drains $letter [lindex [dict get $rail_y $letter] end]
        }
        primitives::place_row $row $active $dummy $shape $centre_y $pitch \
            [lindex [dict get $rail_y S] end] $drains $strip_width

        # Gate rail over the kit's gate vias
        set gate_rail [expr {$centre_y + $gate_y}]
        if {[llength $row_letters] > 0} {
            primitives::rect metal2 $rail_left [expr {$gate_rail - 0.15}] \
                $rail_right [expr {$gate_rail + 0.15}]
            dict lappend rail_y G $gate_rail
        }

        # Reference drain to gate at both ends of the row
        if {$diode && "A" in $row_letters} {
            set a_rail [lindex [dict get $rail_y A] end]
            foreach strap_x [list [expr {$left - $diode_offset}] [expr {$right + $diode_offset}]] {
                primitives::rect metal1 [expr {$strap_x - 0.15}] [expr {$a_rail - 0.15}] \
                    [expr {$strap_x + 0.15}] [expr {$gate_rail + 0.15}]
                primitives::via via1 $strap_x $a_rail
                primitives::via via1 $strap_x $gate_rail
            }
        }

        set row_bottom [expr {$centre_y + $dy1 + $row_gap}]
    }

    # Ports on the lowest rail of each net, in the middle of the row
    set middle_x [expr {($left + $right) / 2.0}]
    foreach net $nets {
        set label [expr {$net in {S G} ? $net : "D$net"}]
        dict set ports $label [list metal2 $middle_x [lindex [dict get $rail_y $net] 0]]
    }

    # Straps joining the rows, one Metal3 column a net on each side
    if {$straps} {
        set index 0
        foreach net $nets {
            if {![dict exists $rail_y $net]} {
                error "hv_mirror: net $net has no rail"
            }
            set levels [dict get $rail_y $net]
            set span [list [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
            set offset [expr {$strap_offset + $index * $strap_pitch + $strap_width / 2.0}]
            foreach strap_x [list [expr {$left - $offset}] [expr {$right + $offset}]] {
                primitives::strap $strap_x $span $levels $strap_width
            }
            incr index
        }
    }

    return [primitives::finish $name $rows $ports]
}
