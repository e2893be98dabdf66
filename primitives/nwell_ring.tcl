# ----------------------------------------------------------------------------
# nwell_ring.tcl    n+ well tap guard ring around a box
# ----------------------------------------------------------------------------

namespace eval primitives::nwell_ring {
    variable defaults {
        box    {0 0 10 10}
        width  0.50
        pitch  0.50
        hv     1
        net    VDD
        fill   1
    }
}

# The box is the inner edge of the loop. With fill, the n-well covers the
# box too, as the well of PMOS devices inside; without it, the well is a
# loop that reaches its enclosure into the box, and devices inside must
# keep their distance from it.
proc primitives::nwell_ring::draw {name args} {
    variable defaults
    set options [primitives::options nwell_ring $defaults $args]
    if {[dict get $options hv]} {
        set types {hvnsd hvnsc}
        set enclosure 0.62
    } else {
        set types {nsd nsc}
        set enclosure 0.31
    }

    primitives::new_cell $name
    set box [dict get $options box]
    set loop [primitives::tap_loop $box [dict get $options width] \
        [dict get $options pitch] {*}$types]
    lassign [dict get $loop outer] ox0 oy0 ox1 oy1
    set well [list [expr {$ox0 - $enclosure}] [expr {$oy0 - $enclosure}] \
        [expr {$ox1 + $enclosure}] [expr {$oy1 + $enclosure}]]
    lassign $well wx0 wy0 wx1 wy1
    if {[dict get $options fill]} {
        primitives::rect nwell {*}$well
    } else {
        lassign $box x0 y0 x1 y1
        set ix0 [expr {$x0 + $enclosure}]
        set iy0 [expr {$y0 + $enclosure}]
        set ix1 [expr {$x1 - $enclosure}]
        set iy1 [expr {$y1 - $enclosure}]
        if {$ix1 <= $ix0 || $iy1 <= $iy0} {
            error "nwell_ring: box $box is too small for a ring without fill"
        }
        primitives::rect nwell $wx0 $wy0 $wx1 $iy0
        primitives::rect nwell $wx0 $iy1 $wx1 $wy1
        primitives::rect nwell $wx0 $iy0 $ix0 $iy1
        primitives::rect nwell $ix1 $iy0 $wx1 $iy1
    }
    set port [primitives::loop_port $loop [dict get $options net]]
    return [dict create cell $name bbox $well contacts [dict get $loop contacts] \
        ports $port]
}
