# ----------------------------------------------------------------------------
# primitives.tcl    Layout primitive package, shared drawing helpers
# ----------------------------------------------------------------------------

package provide primitives 1.0

namespace eval primitives {
    variable grid 0.005
    variable here [file dirname [file normalize [info script]]]

    # Rows of MOS fingers, in um
    variable spacing {
        device_gap   0.42
        rail_height  0.40
        rail_gap     0.30
        rail_clear   0.35
        row_gap      0.50
        strap_offset 1.20
        strap_pitch  0.80
        strap_width  0.40
        strip_width  0.30
    }
}

# Grid

proc primitives::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Paint

proc primitives::rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    if {$xb <= $xa || $yb <= $ya} {
        error "primitives: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values $xa $ya $xb $yb
    paint $layer
}

proc primitives::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# One cut between two metals, with 0.05 um of each metal around it.
# Magic draws the cut array from the contact area, so the area is the
# 0.2 um cut size of the Magic rule set.
proc primitives::via {name x y} {
    switch -- $name {
        via1 {set lower metal1; set upper metal2}
        via2 {set lower metal2; set upper metal3}
        via3 {set lower metal3; set upper metal4}
        default {error "primitives: unknown via $name"}
    }
    centred $lower $x $y 0.30 0.30
    centred $upper $x $y 0.30 0.30
    centred $name $x $y 0.20 0.20
}

# Port label on a metal, with a patch of that metal under it so that the
# label lands on paint of the cell that holds it.
proc primitives::pin {name layer x y index} {
    centred $layer $x $y 0.20 0.20
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    box values [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] \
        [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    port make $index
}

# Options given as -key value pairs over a list of defaults
proc primitives::options {primitive defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$primitive: options come in -key value pairs"
    }
    set options [dict create {*}$defaults]
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {
            error "$primitive: unknown option -$key"
        }
        dict set options $key $value
    }
    foreach key {width pitch w l} {
        if {[dict exists $options $key]} {
            set value [dict get $options $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$primitive: $key must be a positive number of um"
            }
        }
    }
    if {[dict exists $options box]} {
        set numbers 0
        foreach value [dict get $options box] {
            if {[string is double -strict $value]} {
                incr numbers
            }
        }
        if {$numbers != 4 || [llength [dict get $options box]] != 4} {
            error "$primitive: box must be four numbers, x0 y0 x1 y1 in um"
        }
    }
    if {[dict exists $options type] && [dict get $options type] ni {nmos pmos}} {
        error "$primitive: type must be nmos or pmos"
    }
    foreach key {fingers dummies} {
        if {[dict exists $options $key]} {
            set value [dict get $options $key]
            if {![string is integer -strict $value] || $value < 0} {
                error "$primitive: $key must be a whole number"
            }
        }
    }
    foreach key {hv fill diode} {
        if {[dict exists $options $key] && ![string is boolean -strict [dict get $options $key]]} {
            error "$primitive: $key must be 0 or 1"
        }
    }
    return $options
}

# Port of a tap loop, labelled on Metal1 near the middle of its south side
proc primitives::loop_port {loop net} {
    lassign [dict get $loop label] x y
    pin $net metal1 $x $y 1
    return [dict create $net [list metal1 $x $y]]
}

# Start a new, empty cell and make it the edit cell
proc primitives::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "primitives: cell $name exists already"
    }
    load $name

    units microns
    box values 0 0 0 0
}

# Points from FROM to TO, both included, evenly spaced at PITCH or more;
# one point in the middle where the span is under a pitch
proc primitives::points {from to pitch} {
    if {$to < $from - 1e-9} {
        return {}
    }
    set steps [expr {int(floor(($to - $from) / $pitch + 1e-9))}]
    if {$steps == 0} {
        return [list [snap [expr {($from + $to) / 2.0}]]]
    }
    set result {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend result [snap [expr {$from + $i * ($to - $from) / $steps}]]
    }
    return $result
}

# Closed tap loop around BOX (x0 y0 x1 y1, the loop's inner edge): the
# diffusion and Metal1 loop WIDTH wide, with contacts at PITCH or more,
# spread evenly over each side. The south and north sides hold the
# corners. Returns the outer edge, the contacts on each side and a label
# point on Metal1 between contacts.
proc primitives::tap_loop {box width pitch diffusion contact} {
    set cut 0.16
    set edge [expr {0.07 + $cut / 2.0}]
    if {$width < 2 * $edge - 1e-9} {
        error "primitives: ring width $width is under [expr {2 * $edge}] um"
    }
    if {$pitch < 0.36 - 1e-9} {
        error "primitives: contact pitch $pitch is under 0.36 um"
    }
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "primitives: ring box $box is empty"
    }
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] \
        [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1

    foreach layer [list $diffusion metal1] {
        rect $layer $ox0 $oy0 $ox1 $y0
        rect $layer $ox0 $y1 $ox1 $oy1
        rect $layer $ox0 $y0 $x0 $y1
        rect $layer $x1 $y0 $ox1 $y1
    }

    # Magic grows the thick oxide of an hv loop 0.27 um past each edge of
    # the diffusion, and on a loop narrower than 0.32 um parts of it fell
    # under the 0.86 um width of TGO.f. A mask hint 0.86 um across the loop
    # covers it.
    set thick [expr {$width + 2 * 0.27}]
    if {[string match hv* $diffusion] && $thick < 0.86 - 1e-9} {
        set grow [expr {ceil((0.86 - $width) / 2.0 / 0.005 - 1e-6) * 0.005}]
        set hints {}
        foreach {hx0 hy0 hx1 hy1} [list \
                $ox0 $oy0 $ox1 $y0  $ox0 $y1 $ox1 $oy1 \
                $ox0 $y0 $x0 $y1  $x1 $y0 $ox1 $y1] {
            lappend hints [snap [expr {$hx0 - $grow}]] [snap [expr {$hy0 - $grow}]] \
                [snap [expr {$hx1 + $grow}]] [snap [expr {$hy1 + $grow}]]
        }
        property MASKHINTS_THKOX $hints
    }

    # Contact grid of each side: along it, then across it
    set along_x [points [expr {$ox0 + $edge}] [expr {$ox1 - $edge}] $pitch]
    set along_y [points [expr {$y0 - $edge + $pitch}] [expr {$y1 + $edge - $pitch}] $pitch]
    set sides [dict create \
        south [list $along_x [points [expr {$oy0 + $edge}] [expr {$y0 - $edge}] $pitch]] \
        north [list $along_x [points [expr {$y1 + $edge}] [expr {$oy1 - $edge}] $pitch]] \
        west  [list [points [expr {$ox0 + $edge}] [expr {$x0 - $edge}] $pitch] $along_y] \
        east  [list [points [expr {$x1 + $edge}] [expr {$ox1 - $edge}] $pitch] $along_y]]
    set counts [dict create]
    dict for {side grid} $sides {
        lassign $grid xs ys
        foreach x $xs {
            foreach y $ys {
                centred $contact $x $y $cut $cut
            }
        }
        dict set counts $side [expr {[llength $xs] * [llength $ys]}]
    }

    # Label between the two middle contacts of the south side
    set middle [expr {($x0 + $x1) / 2.0}]
    set label_x [lindex $along_x 0]
    foreach a [lrange $along_x 0 end-1] b [lrange $along_x 1 end] {
        set between [expr {($a + $b) / 2.0}]
        if {abs($between - $middle) < abs($label_x - $middle)} {
            set label_x $between
        }
    }
    set label [list [snap $label_x] [snap [expr {$oy0 + $width / 2.0}]]]
    return [dict create outer $outer contacts $counts label $label]
}

# Kit hv MOS device for one finger. A finger whose gate is reached on
# Metal1 gets no gate via.
proc primitives::mos_device {type w l gate_via} {
    set via [expr {$gate_via ? 100 : 0}]
    return [magic::gencell_makecell sg13g2::sg13_hv_$type \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 doports 1 \
        viasrc 0 viadrn 0 viagate $via full_metal 1]
}

# Label positions and bounding box of a kit device, about its centre
proc primitives::device_geometry {cell labels} {
    load $cell
    select top cell
    edit
    select clear
    units microns
    set result [dict create]
    foreach name $labels {
        if {[catch {findlabel $name} message]} {
            error "primitives: device $cell has no label $name ($message)"
        }
        dict set result $name [lrange [box values] 0 1]
    }
    select top cell
    dict set result bbox [box values]
    select clear
    return $result
}

proc primitives::mos_geometry {cell} {
    return [device_geometry $cell {D S G}]
}

# Metal1 strip from a device terminal at X Y to the Metal2 rail at height
# RAIL, above or below it, with its via
proc primitives::drop {x y rail width} {
    set half [expr {$width / 2.0}]
    set end [expr {$rail < $y ? $rail - $half : $rail + $half}]
    rect metal1 [expr {$x - $half}] $end [expr {$x + $half}] $y
    via via1 $x $rail
}

# One finger centred at X Y, with its source and drain strips
proc primitives::finger {cell shape x y source_rail drain_rail width} {
    getcell $cell child 0 0 parent $x $y
    foreach {terminal rail} [list S $source_rail D $drain_rail] {
        lassign [dict get $shape $terminal] terminal_x terminal_y
        drop [expr {$x + $terminal_x}] [expr {$y + $terminal_y}] $rail $width
    }
}

# Slot pitch and the left and right device edges of an array of ROWS,
# one device a slot from x = 0
proc primitives::columns {shape rows gap} {
    lassign [dict get $shape bbox] x0 y0 x1 y1
    set pitch [expr {$x1 - $x0 + $gap}]
    set right [expr {([llength [lindex $rows 0]] - 1) * $pitch + $x1}]
    return [list $pitch $x0 $right]
}

# West and east ends of the rails: EXTENT past the devices, or past
# COLUMNS strap columns on each side where the rows are strapped
proc primitives::rail_ends {left right straps columns extent} {
    variable spacing
    if {$straps} {
        set extent [expr {[dict get $spacing strap_offset] \
            + ($columns - 1) * [dict get $spacing strap_pitch] + [dict get $spacing strap_width]}]
    }
    return [list [expr {$left - $extent}] [expr {$right + $extent}]]
}

# One row of fingers at height Y, one a slot. A dummy (D) has its drain and
# gate on the source rail, and every other finger its drain on the rail
# that DRAINS gives for its letter. Returns the centre x of each slot.
proc primitives::place_row {row active dummy shape y pitch source_rail drains width} {
    set slots {}
    set column 0
    foreach letter $row {
        set x [expr {$column * $pitch}]
        if {$letter eq "D"} {
            finger $dummy $shape $x $y $source_rail $source_rail $width
            tie_gate $shape $x $y $width
        } else {
            finger $active $shape $x $y $source_rail [dict get $drains $letter] $width
        }
        lappend slots $x
        incr column
    }
    return $slots
}

# Gate pad of a dummy finger to its source strip, on Metal1
proc primitives::tie_gate {shape x y width} {
    lassign [dict get $shape G] gate_x gate_y
    lassign [dict get $shape S] source_x source_y
    set pad_y [expr {$y + $gate_y}]
    set strip_x [expr {$x + $source_x}]
    rect metal1 [expr {$x + $gate_x}] [expr {$pad_y - 0.105}] \
        [expr {$strip_x + $width / 2.0}] [expr {$pad_y + 0.105}]
    rect metal1 [expr {$strip_x - $width / 2.0}] [expr {$y + $source_y}] \
        [expr {$strip_x + $width / 2.0}] [expr {$pad_y + 0.105}]
}

# Metal2 rails from LEFT to RIGHT, one a net, the first with its top edge
# at TOP and each next one below it. Returns the middle of each rail.
proc primitives::rails {nets top left right height gap} {
    set middles [dict create]
    foreach net $nets {
        rect metal2 $left [expr {$top - $height}] $right $top
        dict set middles $net [expr {$top - $height / 2.0}]
        set top [expr {$top - $height - $gap}]
    }
    return $middles
}

# Metal3 strap at X over SPAN (low and high rail middles), with a via to
# each rail middle of LEVELS
proc primitives::strap {x span levels width} {
    lassign $span low high
    rect metal3 [expr {$x - $width / 2.0}] [expr {$low - 0.2}] \
        [expr {$x + $width / 2.0}] [expr {$high + 0.2}]
    foreach level $levels {
        via via2 $x $level
    }
}

# Port labels of a drawn primitive, and its result: the pattern, the
# bounding box, the ports and the cell
proc primitives::finish {name rows ports} {
    set index 1
    dict for {label place} $ports {
        pin $label {*}$place $index
        incr index
    }
    select top cell
    set box [box values]
    select clear
    return [dict create pattern [join [lmap row $rows {join $row ""}] /] \
        bbox $box ports $ports cell $name]
}

# Every primitive file of the folder
foreach part [lsort [glob -directory $primitives::here *.tcl]] {
    if {[file tail $part] ni {primitives.tcl pkgIndex.tcl}} {
        source $part
    }
}
