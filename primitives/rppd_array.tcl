# ----------------------------------------------------------------------------
# rppd_array.tcl    Matched rppd resistors from series units
# ----------------------------------------------------------------------------

namespace eval primitives::rppd_array {
    variable defaults {
        w        1.0
        l        4.0
        units    {A 2 B 8}
        dummies  1
        pattern  ""
    }

    # Kit limits in um
    variable least_width  0.50
    variable least_length 0.50

    # Spacings in um
    variable unit_gap     0.60
    variable head_margin  0.02
    variable head_cover   0.13
    variable track_clear  0.30

    # A link is two equal heads and a Metal2 track at 0.088 ohm a um of
    # span. The heads scale with the unit count; the tracks are the only
    # unequal part and stay under 0.02 % of ratio in the test cells.
    variable track_width  1.00
    variable track_gap    0.40
    variable rail_width   0.50
    variable via_margin   0.05
}

# Kit unit: no bar contacts (CntB.h1), no guard ring of its own and no
# vias, because the array draws its own heads and the ring is shared.
proc primitives::rppd_array::unit {w l} {
    return [magic::gencell_makecell sg13g2::rppd \
        w $w l $l m 1 nx 1 bar 0 guard 0 vias 0 doports 1]
}

# Head contact centres of a kit unit, about its centre
proc primitives::rppd_array::geometry {cell} {
    return [primitives::device_geometry $cell {R1 R2}]
}

proc primitives::rppd_array::options {arguments} {
    variable defaults
    variable least_width
    variable least_length
    set options [primitives::options rppd_array $defaults $arguments]
    foreach {key least} [list w $least_width l $least_length] {
        set value [dict get $options $key]
        if {$value < $least - 1e-9} {
            error "rppd_array: $key $value is under the kit's [format %g $least] um"
        }
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "rppd_array: $key $value is off the 5 nm grid"
        }
    }
    set dummies [dict get $options dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "rppd_array: dummies must be a whole number"
    }
    set units [dict get $options units]
    if {[catch {llength $units} count] || $count % 2 || $count == 0} {
        error "rppd_array: units must be letter and count pairs, such as {A 2 B 8}"
    }
    foreach {letter number} $units {
        if {![regexp {^[A-CE-Z]$} $letter]} {
            error "rppd_array: unit letter '$letter' must be one of A to Z other than D"
        }
        if {![string is integer -strict $number] || $number < 1} {
            error "rppd_array: units of $letter must be a positive whole number"
        }
    }
    return $options
}

proc primitives::rppd_array::pattern_of {options} {
    if {[dict get $options pattern] ne ""} {
        return [dict get $options pattern]
    }
    return [primitives::pattern::mirrored [dict get $options units] [dict get $options dummies]]
}

# Columns of each letter in the row, left to right
proc primitives::rppd_array::columns {row} {
    set result [dict create]
    set column 0
    foreach letter $row {
        dict lappend result $letter $column
        incr column
    }
    return $result
}

# Draw the array as cell NAME, one row of kit units. Units of one letter
# are joined in series from left to right, alternately below and above the
# row, from port X1 to port X2. The ports sit on the end heads' pads, so
# each resistor is its unit count times one unit and one link.
# Returns a dictionary with the pattern, the bounding box, the ports
# (layer and point), the links of each letter (side and span) and the cell.
proc primitives::rppd_array::draw {name args} {
    variable unit_gap
    variable head_margin
    variable head_cover
    variable track_clear
    variable track_width
    variable track_gap
    variable rail_width
    variable via_margin

    set options [options $args]
    set rows [primitives::pattern::rows [pattern_of $options]]
    if {[llength $rows] != 1} {
        error "rppd_array: the pattern must be one row"
    }
    set row [lindex $rows 0]
    set letters [primitives::pattern::letters $rows]
    if {[llength $letters] == 0} {
        error "rppd_array: the pattern holds no resistor letter"
    }

    set w [dict get $options w]
    set unit [unit $w [dict get $options l]]
    set heads [geometry $unit]
    set top_y [lindex [dict get $heads R1] 1]
    set bottom_y [lindex [dict get $heads R2] 1]
    primitives::new_cell $name

    set pitch [expr {$w + $unit_gap}]
    set stub [expr {$w - 2 * $head_margin}]
    set step [expr {$track_width + $track_gap}]
    set count [llength $letters]

    # Tracks of each letter, counted outwards from the row. The order is
    # reversed below the row, so the two stubs of every unit add up to the
    # same length whatever its letter.
    set track [dict create]
    set index 0
    foreach letter $letters {
        dict set track top $letter [expr {$top_y + $head_cover + $track_clear \
            + $track_width / 2.0 + $index * $step}]
        dict set track bottom $letter [expr {$bottom_y - $head_cover - $track_clear \
            - $track_width / 2.0 - ($count - 1 - $index) * $step}]
        incr index
    }
    set rail_y [expr {$bottom_y - $head_cover - $track_clear - $count * $step \
        - $rail_width / 2.0}]

    # Units
    set column 0
    foreach letter $row {
        getcell $unit child 0 0 parent [expr {$column * $pitch}] 0
        incr column
    }

    # Heads: stub from the contact to the letter's track, via and pad
    set places [columns $row]
    foreach letter $letters {
        foreach column [dict get $places $letter] {
            set x [expr {$column * $pitch}]
            foreach {side head_y sign} [list top $top_y 1 bottom $bottom_y -1] {
                set level [dict get $track $side $letter]
                primitives::rect metal1 [expr {$x - $stub / 2.0}] \
                    [expr {$head_y - $sign * $head_cover}] \
                    [expr {$x + $stub / 2.0}] [expr {$level + $sign * $track_width / 2.0}]
                pad $x $level $stub $track_width
            }
        }
    }

    # Series links, alternately below and above the row, and the ends
    set ports [dict create]
    set links [dict create]
    foreach letter $letters {
        set placed [dict get $places $letter]
        set total [llength $placed]
        dict set links $letter {}
        for {set k 1} {$k < $total} {incr k} {
            set side [expr {$k % 2 ? "bottom" : "top"}]
            set from [expr {[lindex $placed [expr {$k - 1}]] * $pitch}]
            set to [expr {[lindex $placed $k] * $pitch}]
            set level [dict get $track $side $letter]
            primitives::rect metal2 [expr {$from - $stub / 2.0}] \
                [expr {$level - $track_width / 2.0}] \
                [expr {$to + $stub / 2.0}] [expr {$level + $track_width / 2.0}]
            dict lappend links $letter [list $side [primitives::snap [expr {$to - $from}]]]
        }
        set last_side [expr {$total % 2 ? "bottom" : "top"}]
        dict set ports ${letter}1 [list metal2 [expr {[lindex $placed 0] * $pitch}] \
            [dict get $track top $letter]]
        dict set ports ${letter}2 [list metal2 [expr {[lindex $placed end] * $pitch}] \
            [dict get $track $last_side $letter]]
    }

    # Dummies: heads shorted, joined on the rail
    if {[dict exists $places D]} {
        set dummies [dict get $places D]
        foreach column $dummies {
            set x [expr {$column * $pitch}]
            primitives::rect metal1 [expr {$x - $stub / 2.0}] \
                [expr {$rail_y - $rail_width / 2.0}] \
                [expr {$x + $stub / 2.0}] [expr {$top_y + $head_cover}]
            pad $x $rail_y $stub $rail_width
        }
        primitives::rect metal2 [expr {[lindex $dummies 0] * $pitch - $stub / 2.0}] \
            [expr {$rail_y - $rail_width / 2.0}] \
            [expr {[lindex $dummies end] * $pitch + $stub / 2.0}] \
            [expr {$rail_y + $rail_width / 2.0}]
        dict set ports D [list metal2 [expr {[lindex $dummies 0] * $pitch}] $rail_y]
    }

    set index 1
    dict for {label place} $ports {
        primitives::pin $label {*}$place $index
        incr index
    }

    select top cell
    set box [box values]
    select clear
    return [dict create pattern [join $row ""] bbox $box ports $ports links $links \
        cell $name]
}

# Via1 over a Metal1 and Metal2 pad of the given size; Magic fills the
# via area with as many cuts as fit.
proc primitives::rppd_array::pad {x y width height} {
    variable via_margin
    primitives::centred metal1 $x $y $width $height
    primitives::centred metal2 $x $y $width $height
    primitives::centred via1 $x $y [expr {$width - 2 * $via_margin}] \
        [expr {$height - 2 * $via_margin}]
}
