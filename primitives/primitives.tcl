# ----------------------------------------------------------------------------
# primitives.tcl    Layout primitive package, shared drawing helpers
# ----------------------------------------------------------------------------

package provide primitives 1.0

namespace eval primitives {
    variable grid 0.005
    variable here [file dirname [file normalize [info script]]]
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

# Every primitive file of the folder
foreach part [lsort [glob -directory $primitives::here *.tcl]] {
    if {[file tail $part] ni {primitives.tcl pkgIndex.tcl}} {
        source $part
    }
}
