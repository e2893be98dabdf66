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

    # Spacings in um
    variable device_gap   0.42
    variable rail_height  0.40
    variable rail_gap     0.30
    variable rail_clear   0.35
    variable row_gap      0.50
    variable diode_offset 0.55
    variable strap_offset 1.20
    variable strap_pitch  0.80
    variable strap_width  0.40
    variable strip_width  0.30
}

# Kit device for one finger; a dummy has no gate via, because its gate is
# tied to its source on Metal1 under the gate rail.
proc primitives::hv_mirror::device {type w l dummy} {
    set via [expr {$dummy ? 0 : 100}]
    return [magic::gencell_makecell sg13g2::sg13_hv_$type \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 doports 1 \
        viasrc 0 viadrn 0 viagate $via full_metal 1]
}

# Label positions and bounding box of a kit device, about its centre
proc primitives::hv_mirror::geometry {cell} {
    load $cell
    select top cell
    edit
    select clear
    units microns
    set result [dict create]
    foreach name {D S G} {
        if {[catch {findlabel $name} message]} {
            error "hv_mirror: device $cell has no label $name ($message)"
        }
        dict set result $name [lrange [box values] 0 1]
    }
    select top cell
    dict set result bbox [box values]
    select clear
    return $result
}

proc primitives::hv_mirror::options {arguments} {
    variable defaults
    set options [primitives::options hv_mirror $defaults $arguments]
    if {[dict get $options type] ni {nmos pmos}} {
        error "hv_mirror: type must be nmos or pmos"
    }
    foreach key {fingers dummies} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "hv_mirror: $key must be a whole number"
        }
    }
    return $options
}

proc primitives::hv_mirror::pattern_of {options} {
    return [primitives::pattern::mirror [dict get $options pattern] \
        [dict get $options fingers] [dict get $options ratio] [dict get $options dummies]]
}

# Draw the mirror as cell NAME in the current edit cell's library.
# Returns a dictionary with the pattern, the bounding box and, for each
# port, its layer and a point on it.
proc primitives::hv_mirror::draw {name args} {
    variable device_gap
    variable rail_height
    variable rail_gap
    variable rail_clear
    variable row_gap
    variable diode_offset
    variable strap_offset
    variable strap_pitch
    variable strap_width
    variable strip_width

    set options [options $args]
    set type [dict get $options type]
    set rows [primitives::pattern::rows [pattern_of $options]]
    set letters [primitives::pattern::letters $rows]
    if {[lindex $letters 0] ne "A" || [llength $letters] < 2} {
        error "hv_mirror: the pattern must hold A and at least one output letter"
    }
    set diode [dict get $options diode]

    set active [device $type [dict get $options w] [dict get $options l] 0]
    set dummy [device $type [dict get $options w] [dict get $options l] 1]

    set shape [geometry $active]
    primitives::new_cell $name
    lassign [dict get $shape bbox] dx0 dy0 dx1 dy1
    lassign [dict get $shape D] drain_x drain_y
    lassign [dict get $shape S] source_x source_y
    lassign [dict get $shape G] gate_x gate_y
    set pitch [expr {$dx1 - $dx0 + $device_gap}]
    set columns [llength [lindex $rows 0]]
    set left $dx0
    set right [expr {($columns - 1) * $pitch + $dx1}]

    # Nets in strap order: source, drains, gate
    set nets [concat S $letters G]
    set straps [expr {[llength $rows] > 1}]
    set extent [expr {$diode ? $diode_offset + 0.25 : 0.25}]
    if {$straps} {
        set extent [expr {$strap_offset + ([llength $nets] - 1) * $strap_pitch + $strap_width}]
    }
    set rail_left [expr {$left - $extent}]
    set rail_right [expr {$right + $extent}]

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
        foreach net $row_nets {
            set middle [expr {$rail_top - $rail_height / 2.0}]
            primitives::rect metal2 $rail_left [expr {$rail_top - $rail_height}] \
                $rail_right $rail_top
            dict lappend rail_y $net $middle
            set rail_top [expr {$rail_top - $rail_height - $rail_gap}]
        }

        # Devices and their strips
        set column 0
        foreach letter $row {
            set x [expr {$column * $pitch}]
            set source_rail [lindex [dict get $rail_y S] end]
            if {$letter eq "D"} {
                getcell $dummy child 0 0 parent $x $centre_y
                set drain_rail $source_rail
            } else {
                getcell $active child 0 0 parent $x $centre_y
                set drain_rail [lindex [dict get $rail_y $letter] end]
            }
            foreach {strip_x strip_y rail} [list \
                    [expr {$x + $source_x}] [expr {$centre_y + $source_y}] $source_rail \
                    [expr {$x + $drain_x}] [expr {$centre_y + $drain_y}] $drain_rail] {
                primitives::rect metal1 [expr {$strip_x - $strip_width / 2.0}] \
                    [expr {$rail - $strip_width / 2.0}] \
                    [expr {$strip_x + $strip_width / 2.0}] $strip_y
                primitives::via via1 $strip_x $rail
            }
            if {$letter eq "D"} {
                # Gate pad to source strip
                set pad_y [expr {$centre_y + $gate_y}]
                set strip_x [expr {$x + $source_x}]
                primitives::rect metal1 [expr {$x + $gate_x}] [expr {$pad_y - 0.105}] \
                    [expr {$strip_x + $strip_width / 2.0}] [expr {$pad_y + 0.105}]
                primitives::rect metal1 [expr {$strip_x - $strip_width / 2.0}] \
                    [expr {$centre_y + $source_y}] \
                    [expr {$strip_x + $strip_width / 2.0}] [expr {$pad_y + 0.105}]
            }
            incr column
        }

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
            set offset [expr {$strap_offset + $index * $strap_pitch + $strap_width / 2.0}]
            foreach strap_x [list [expr {$left - $offset}] [expr {$right + $offset}]] {
                set levels [dict get $rail_y $net]
                primitives::rect metal3 [expr {$strap_x - $strap_width / 2.0}] \
                    [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] \
                    [expr {$strap_x + $strap_width / 2.0}] \
                    [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
                foreach level $levels {
                    primitives::via via2 $strap_x $level
                }
            }
            incr index
        }
    }

    set index 1
    dict for {label place} $ports {
        primitives::pin $label {*}$place $index
        incr index
    }

    select top cell
    set box [box values]
    select clear
    return [dict create pattern [join [lmap row $rows {join $row ""}] /] \
        bbox $box ports $ports cell $name]
}
