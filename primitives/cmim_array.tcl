# ----------------------------------------------------------------------------
# cmim_array.tcl    cap_cmim common-centroid array in a dummy ring
# ----------------------------------------------------------------------------

namespace eval primitives::cmim_array {
    variable defaults {
        w        5.0
        l        5.0
        units    {1 4}
        pattern  ""
    }

    # Kit limits of one cap_cmim unit side, in um
    variable side_min 2.0
    variable side_max 30.0

    # Spacings in um
    variable column_gap    0.60
    variable channel_clear 1.00
    variable channel_gap   2.00
    variable spine_clear   2.00
    variable top_width     2.00
    variable top_pitch     4.00
    variable bottom_width  1.00
    variable bottom_pitch  2.00
    variable strap_overlap 0.50
    variable stack_pad     0.62
    variable top_via       1.90
}

proc primitives::cmim_array::options {arguments} {
    variable defaults
    variable side_min
    variable side_max
    set options [primitives::options cmim_array $defaults $arguments]
    foreach key {w l} {
        set value [dict get $options $key]
        if {$value < $side_min - 1e-9 || $value > $side_max + 1e-9} {
            error "cmim_array: $key $value is outside the kit's $side_min to $side_max um"
        }
    }
    set units [dict get $options units]
    if {[llength $units] == 0} {
        error "cmim_array: units must list the units of each capacitor"
    }
    foreach count $units {
        if {![string is integer -strict $count] || $count < 1} {
            error "cmim_array: units must be a list of positive integers"
        }
    }
    return $options
}

# Capacitor letters A, B and on, one for each entry of units
proc primitives::cmim_array::letters_of {units} {
    set letters {}
    set letter A
    foreach count $units {
        if {$letter eq "D"} {
            set letter E
        }
        lappend letters $letter
        set letter [format %c [expr {[scan $letter %c] + 1}]]
    }
    return $letters
}

# The given pattern, or one row mirrored about its centre inside a ring
# of dummies
proc primitives::cmim_array::pattern_of {options} {
    set pattern [dict get $options pattern]
    if {$pattern ne ""} {
        return $pattern
    }
    set counts {}
    foreach letter [letters_of [dict get $options units]] count [dict get $options units] {
        lappend counts $letter $count
    }
    set row [primitives::pattern::mirrored $counts 1]
    set ring [string repeat D [string length $row]]
    return "$ring/$row/$ring"
}

# Ring of dummies, unit counts and one centroid for all capacitors
proc primitives::cmim_array::check {rows units} {
    set last_row [expr {[llength $rows] - 1}]
    if {$last_row < 2 || [llength [lindex $rows 0]] < 3} {
        error "cmim_array: the pattern needs a ring of dummies around at least one unit"
    }
    set index 0
    foreach row $rows {
        if {$index == 0 || $index == $last_row} {
            set edge $row
        } else {
            set edge [list [lindex $row 0] [lindex $row end]]
        }
        foreach letter $edge {
            if {$letter ne "D"} {
                error "cmim_array: the outer ring of the pattern must be dummies (D)"
            }
        }
        incr index
    }

    set letters [primitives::pattern::letters $rows]
    set expected [letters_of $units]
    if {$letters ne $expected} {
        error "cmim_array: the pattern holds [join $letters {, }], the units list gives [join $expected {, }]"
    }
    foreach letter $letters count $units {
        set placed [primitives::pattern::count $rows $letter]
        if {$placed != $count} {
            error "cmim_array: the pattern holds $placed units of $letter, the units list $count"
        }
    }

    set reference [primitives::pattern::centroid $rows [lindex $letters 0]]
    foreach letter [lrange $letters 1 end] {
        set centroid [primitives::pattern::centroid $rows $letter]
        foreach a $reference b $centroid {
            if {abs($a - $b) > 1e-9} {
                error "cmim_array: centroids differ, [lindex $letters 0] at $reference and $letter at $centroid"
            }
        }
    }
}

# Kit unit; guard 0 keeps it a cap_cmim (guard 1 draws a cap_rfcmim)
proc primitives::cmim_array::unit {w l} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $w l $l guard 0 doports 1]
}

# Coordinates for the returned dictionary, to the nm
proc primitives::cmim_array::tidy {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

# Via stack from Metal5 down to Metal1, pads of every metal around it
proc primitives::cmim_array::stack {x y} {
    variable stack_pad
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        primitives::centred $layer $x $y $stack_pad $stack_pad
    }
    foreach cut {via1 via2 via3 via4} {
        primitives::centred $cut $x $y 0.40 0.40
    }
}

# One spine at X with a trunk in each channel it reaches, out to the
# farthest strap of that channel; a dummy spine runs down to the tie bar.
# Returns the lowest and highest level of the spine.
proc primitives::cmim_array::spine {x trunks width via via_size trunk_layer spine_layer tie_y dummy} {
    set levels {}
    foreach level [lsort -unique [lmap entry $trunks {lindex $entry 0}]] {
        set ends [concat $x [lmap entry $trunks {
            expr {[lindex $entry 0] == $level ? [lindex $entry 1] : $x}}]]
        primitives::rect $trunk_layer [expr {[tcl::mathfunc::min {*}$ends] - $width / 2.0}] \
            [expr {$level - $width / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$ends] + $width / 2.0}] [expr {$level + $width / 2.0}]
        primitives::centred $via $x $level $via_size $via_size
        lappend levels $level
    }
    set low [expr {$dummy ? $tie_y : [tcl::mathfunc::min {*}$levels]}]
    set high [tcl::mathfunc::max {*}$levels]
    primitives::rect $spine_layer [expr {$x - $width / 2.0}] [expr {$low - $width / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$high + $width / 2.0}]
    return [list $low $high]
}

# Draw the array as cell NAME. Top trunks end on spines west of the array
# and bottom trunks on spines east of it, so no capacitor's top wiring
# runs over its own bottom wiring and the coupling between its plates
# grows with its unit count alone. Returns the pattern, the bounding box,
# the ports (TOPA, BOTA, TOPB, ... and D, the dummy net on Metal1) and
# each unit's letter and centre.
proc primitives::cmim_array::draw {name args} {
    variable column_gap
    variable channel_clear
    variable channel_gap
    variable spine_clear
    variable top_width
    variable top_pitch
    variable bottom_width
    variable bottom_pitch
    variable strap_overlap
    variable top_via

    set options [options $args]
    set w [dict get $options w]
    set l [dict get $options l]
    set units [dict get $options units]
    set rows [primitives::pattern::rows [pattern_of $options]]
    check $rows $units

    set cell [unit $w $l]
    primitives::new_cell $name

    # Slots: trunks of each capacitor, then of the dummies
    set nets [concat [letters_of $units] D]
    set slots [llength $nets]

    # Kit unit: Metal5 0.6 um beyond the MIM, TopMetal1 0.2 um inside it
    # and at least 1.64 um wide
    set plate_x [expr {$w + 1.2}]
    set plate_y [expr {$l + 1.2}]
    set top_plate [expr {max($l - 0.4, 1.64) / 2.0}]
    set top_half [expr {$channel_clear + $slots * $top_pitch - ($top_pitch - $top_width)}]
    set bottom_half [expr {$channel_clear + $slots * $bottom_pitch - ($bottom_pitch - $bottom_width)}]
    set pitch_x [expr {$plate_x + $column_gap}]
    set columns [llength [lindex $rows 0]]
    set left [expr {-$plate_x / 2.0}]
    set right [expr {($columns - 1) * $pitch_x + $plate_x / 2.0}]

    # Row centres, bottom to top
    set centres {}
    set y [expr {$bottom_half + $plate_y / 2.0}]
    foreach row $rows {
        lappend centres $y
        set y [expr {$y + $plate_y + $top_half + $channel_gap + $bottom_half}]
    }

    # Units and straps, the same for every unit: top plate north on
    # TopMetal1 to its TopMetal2 trunk, bottom plate south on Metal5 to
    # its Metal4 trunk
    set top_trunks [dict create]
    set bottom_trunks [dict create]
    set placed {}
    foreach row $rows centre_y $centres {
        set plate_top [expr {$centre_y + $plate_y / 2.0}]
        set plate_bottom [expr {$centre_y - $plate_y / 2.0}]
        set column 0
        foreach letter $row {
            set x [expr {$column * $pitch_x}]
            getcell $cell child 0 0 parent $x $centre_y
            lappend placed [list $letter [tidy $x] [tidy $centre_y]]
            set slot [lsearch -exact $nets $letter]

            set strap_end [expr {$plate_top + $top_half}]
            primitives::rect metal6 [expr {$x - $top_width / 2.0}] \
                [expr {$centre_y + $top_plate - $strap_overlap}] \
                [expr {$x + $top_width / 2.0}] $strap_end
            set trunk_y [expr {$plate_top + $channel_clear + $top_width / 2.0 + $slot * $top_pitch}]
            primitives::centred via6 $x $trunk_y $top_via $top_via
            dict lappend top_trunks $letter [list $trunk_y $x]

            set strap_end [expr {$plate_bottom - $bottom_half}]
            primitives::rect metal5 [expr {$x - $bottom_width / 2.0}] $strap_end \
                [expr {$x + $bottom_width / 2.0}] [expr {$plate_bottom + $strap_overlap}]
            set trunk_y [expr {$plate_bottom - $channel_clear - $bottom_width / 2.0 \
                - $slot * $bottom_pitch}]
            primitives::centred via4 $x $trunk_y $bottom_width $bottom_width
            dict lappend bottom_trunks $letter [list $trunk_y $x]
            incr column
        }
    }

    # Spines: top plates west on TopMetal1, bottom plates east on Metal5
    set spine_x [dict create]
    set index 0
    foreach net $nets {
        dict set spine_x $net top [expr {$left - $spine_clear - $top_width / 2.0 \
            - $index * $top_pitch}]
        dict set spine_x $net bottom [expr {$right + $spine_clear / 2.0 + $bottom_width / 2.0 \
            + $index * $bottom_pitch}]
        incr index
    }

    # Trunks: one for each net in each channel that it reaches, from the
    # spine to the farthest strap
    set ports [dict create]
    set tie_y [expr {-$channel_clear - $bottom_width / 2.0}]
    foreach net $nets {
        set dummy [expr {$net eq "D"}]
        set west [dict get $spine_x $net top]
        lassign [spine $west [dict get $top_trunks $net] $top_width via6 $top_via \
            metal7 metal6 $tie_y $dummy] low high
        if {!$dummy} {
            dict set ports TOP$net [list metal6 [tidy $west] [tidy [expr {($low + $high) / 2.0}]]]
        }
        set east [dict get $spine_x $net bottom]
        lassign [spine $east [dict get $bottom_trunks $net] $bottom_width via4 $bottom_width \
            metal4 metal5 $tie_y $dummy] low high
        if {!$dummy} {
            dict set ports BOT$net [list metal5 [tidy $east] [tidy [expr {($low + $high) / 2.0}]]]
        }
    }

    # Dummy net: both spines on one Metal5 bar below the array, TopVia1
    # from the top spine, and a stack to Metal1 in the middle for the
    # level above to tie to the substrate
    set west [dict get $spine_x D top]
    set east [dict get $spine_x D bottom]
    primitives::rect metal5 [expr {$west - $top_width / 2.0}] \
        [expr {$tie_y - $bottom_width / 2.0}] \
        [expr {$east + $bottom_width / 2.0}] [expr {$tie_y + $bottom_width / 2.0}]
    primitives::centred via5 $west $tie_y 0.62 0.62
    set middle [tidy [expr {($left + $right) / 2.0}]]
    stack $middle $tie_y
    dict set ports D [list metal1 $middle [tidy $tie_y]]

    select top cell
    set box [box values]
    select clear
    return [dict create pattern [join [lmap row $rows {join $row ""}] /] \
        bbox $box ports $ports units $placed cell $name]
}
