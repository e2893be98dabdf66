# ----------------------------------------------------------------------------
# cc_pair.tcl    hv MOS common-centroid pair with dummies
# ----------------------------------------------------------------------------

namespace eval primitives::cc_pair {
    variable defaults {
        type     nmos
        w        2.0
        l        1.0
        fingers  2
        dummies  1
        pattern  ""
    }

    # Strap columns from the array outwards; A and B change places on the
    # east side, so that each drain and gate has one inner and one outer strap
    variable west {S DA DB GA GB}
    variable east {S DB DA GB GA}
}

proc primitives::cc_pair::pattern_of {options} {
    return [primitives::pattern::pair [dict get $options pattern] \
        [dict get $options fingers] [dict get $options dummies]]
}

# A and B alone, in equal numbers and with the same centroid
proc primitives::cc_pair::check {rows} {
    set letters [primitives::pattern::letters $rows]
    if {$letters ne {A B}} {
        error "cc_pair: the pattern must hold A and B and no other letter than D"
    }
    set count_a [primitives::pattern::count $rows A]
    set count_b [primitives::pattern::count $rows B]
    if {$count_a != $count_b} {
        error "cc_pair: the pattern holds $count_a A and $count_b B fingers, not equal counts"
    }
    set centroid_a [primitives::pattern::centroid $rows A]
    set centroid_b [primitives::pattern::centroid $rows B]
    foreach a $centroid_a b $centroid_b {
        if {abs($a - $b) > 1e-9} {
            error "cc_pair: the centroids of A ($centroid_a) and B ($centroid_b) differ"
        }
    }
}

# Draw the pair as cell NAME. Each row has its source rail and the drain
# rails below it and the gate rails above it, on Metal2, and Metal1 strips
# from every finger. Returns the pattern, the bounding box and the ports
# DA, DB, GA, GB and S.
proc primitives::cc_pair::draw {name args} {
    variable defaults
    variable west
    variable east
    dict with ::primitives::spacing {}

    set options [primitives::options cc_pair $defaults $args]
    set rows [primitives::pattern::rows [pattern_of $options]]
    check $rows

    # Every finger reaches its gate on Metal1, so dummies use the same device
    set device [primitives::mos_device [dict get $options type] [dict get $options w] \
        [dict get $options l] 0]
    set shape [primitives::mos_geometry $device]
    primitives::new_cell $name
    lassign [dict get $shape bbox] dx0 dy0 dx1 dy1
    lassign [dict get $shape G] gate_x gate_y
    lassign [primitives::columns $shape $rows $device_gap] pitch left right

    set straps [expr {[llength $rows] > 1}]
    lassign [primitives::rail_ends $left $right $straps [llength $west] 0.25] \
        rail_left rail_right

    set rail_y [dict create]
    set row_bottom 0.0
    set active_rows 0
    foreach row $rows {
        # The letter of the nearer drain rail changes from row to row, and
        # the nearer gate rail belongs to the other letter. Over each two
        # rows A and B then have strips of the same lengths.
        set order [primitives::pattern::letters [list $row]]
        if {$active_rows % 2} {
            set order [lreverse $order]
        }
        if {[llength $order] > 0} {
            incr active_rows
        }
        set below [concat S [lmap letter $order {string cat D $letter}]]
        set above [lmap letter [lreverse $order] {string cat G $letter}]
        set centre_y [expr {$row_bottom + [llength $below] * ($rail_height + $rail_gap) \
            - $rail_gap + $rail_clear - $dy0}]

        # Source and drain rails below the row, gate rails above it
        set row_top [expr {$centre_y + $dy1}]
        set rail_top [expr {$centre_y + $dy0 - $rail_clear}]
        set rails [primitives::rails $below $rail_top $rail_left $rail_right \
            $rail_height $rail_gap]
        if {[llength $above] > 0} {
            set row_top [expr {$row_top + $rail_clear \
                + [llength $above] * ($rail_height + $rail_gap) - $rail_gap}]
            set rails [dict merge $rails [primitives::rails [lreverse $above] $row_top \
                $rail_left $rail_right $rail_height $rail_gap]]
        }
        dict for {net middle} $rails {
            dict lappend rail_y $net $middle
        }

        # Fingers and their strips, gates up to their rails
        set drains [dict create]
        foreach letter $order {
            dict set drains $letter [dict get $rails D$letter]
        }
        set slots [primitives::place_row $row $device $device $shape $centre_y $pitch \
            [dict get $rails S] $drains $strip_width]
        foreach letter $row x $slots {
            if {$letter ne "D"} {
                primitives::drop [expr {$x + $gate_x}] [expr {$centre_y + $gate_y}] \
                    [dict get $rails G$letter] $strip_width
            }
        }

        set row_bottom [expr {$row_top + $row_gap}]
    }

    # Ports on the lowest rail of each net, in the middle of the row
    set ports [dict create]
    set middle_x [expr {($left + $right) / 2.0}]
    foreach net $west {
        dict set ports $net [list metal2 $middle_x [lindex [dict get $rail_y $net] 0]]
    }

    # Straps joining the rows. Both drains' straps span every drain rail,
    # and both gates' every gate rail, so that A and B straps are the same.
    if {$straps} {
        set spans [dict create]
        foreach group {S {DA DB} {GA GB}} {
            set levels [concat {*}[lmap net $group {dict get $rail_y $net}]]
            foreach net $group {
                dict set spans $net [list [tcl::mathfunc::min {*}$levels] \
                    [tcl::mathfunc::max {*}$levels]]
            }
        }
        set index 0
        foreach west_net $west east_net $east {
            set offset [expr {$strap_offset + $index * $strap_pitch + $strap_width / 2.0}]
            primitives::strap [expr {$left - $offset}] [dict get $spans $west_net] \
                [dict get $rail_y $west_net] $strap_width
            primitives::strap [expr {$right + $offset}] [dict get $spans $east_net] \
                [dict get $rail_y $east_net] $strap_width
            incr index
        }
    }

    return [primitives::finish $name $rows $ports]
}
