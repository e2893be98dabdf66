# ----------------------------------------------------------------------------
# substrate_ring.tcl    p+ substrate guard ring around a box
# ----------------------------------------------------------------------------

namespace eval primitives::substrate_ring {
    variable defaults {
        box    {0 0 10 10}
        width  0.50
        pitch  0.50
        hv     1
        net    VSS
    }
}

# The box is the inner edge of the loop. Returns the cell name, the outer
# edge as bbox, the contacts on each side and the port.
proc primitives::substrate_ring::draw {name args} {
    variable defaults
    set options [primitives::options substrate_ring $defaults $args]
    set types [expr {[dict get $options hv] ? {hvpsd hvpsc} : {psd psc}}]

    primitives::new_cell $name
    set loop [primitives::tap_loop [dict get $options box] [dict get $options width] \
        [dict get $options pitch] {*}$types]
    set port [primitives::loop_port $loop [dict get $options net]]
    return [dict create cell $name bbox [dict get $loop outer] \
        contacts [dict get $loop contacts] ports $port]
}
