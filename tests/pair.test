# ----------------------------------------------------------------------------
# pair.test    Common-centroid pair layout and the pair bench measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here magic.tcl]
source [file join $here bench.tcl]

# ============================================================================
# Layout
# ============================================================================

test cc-1 {one mirrored row from the finger count} -body {
    lassign [draw_case cc_row cc_pair {-fingers 2 -dummies 1}] found mag
    set value [dict get $found value]
    list [dict get $value pattern] [count_uses $mag] [lsort [dict keys [dict get $value ports]]]
} -result {DABBAD 6 {DA DB GA GB S}}

# Magic splits each strap at its vias, so the straps are counted by column
test cc-2 {two rows are joined by ten Metal3 straps} -body {
    lassign [draw_case cc_rows cc_pair {-type pmos -pattern DABBAD/DBAABD}] found mag
    set columns {}
    foreach rect [mag_rects $mag metal3] {
        lassign $rect x0 y0 x1 y1
        if {abs($x1 - $x0 - 0.4) < 1e-6} {
            lappend columns [format %.3f $x0]
        }
    }
    list [dict get [dict get $found value] pattern] [count_uses $mag] \
        [llength [lsort -unique $columns]]
} -result {DABBAD/DBAABD 12 10}

test cc-3 {unequal A and B counts fail} -body {
    lassign [draw_case cc_counts cc_pair {-pattern DABBBAD}] found mag
    dict get $found error
} -match glob -result "*holds 2 A and 3 B fingers*"

test cc-4 {equal counts with unequal centroids fail} -body {
    lassign [draw_case cc_centroid cc_pair {-pattern DAABBD}] found mag
    dict get $found error
} -match glob -result "*centroids of A (1.5 0.0) and B (3.5 0.0) differ*"

test cc-5 {unequal centroids between rows fail} -body {
    lassign [draw_case cc_rows_centroid cc_pair {-pattern DAAD/DBBD}] found mag
    dict get $found error
} -match glob -result "*centroids of A (1.5 0.0) and B (1.5 1.0) differ*"

test cc-6 {an odd finger count cannot be mirrored and fails} -body {
    lassign [draw_case cc_odd cc_pair {-fingers 3}] found mag
    dict get $found error
} -match glob -result "*centroids*differ*"

test cc-7 {a third letter fails} -body {
    lassign [draw_case cc_letter cc_pair {-pattern DABCCBAD}] found mag
    dict get $found error
} -match glob -result "*must hold A and B and no other letter*"

test cc-8 {a garbled finger count fails} -body {
    lassign [draw_case cc_garbled cc_pair {-fingers two}] found mag
    dict get $found error
} -match glob -result "*fingers must be a whole number*"

test cc-9 {a missing value fails} -body {
    lassign [draw_case cc_missing cc_pair {-type nmos -w}] found mag
    dict get $found error
} -match glob -result "*options come in -key value pairs*"

test cc-10 {an unknown device type fails} -body {
    lassign [draw_case cc_type cc_pair {-type nokit}] found mag
    dict get $found error
} -match glob -result "*nmos or pmos*"

test cc-11 {a mirror option fails} -body {
    lassign [draw_case cc_option cc_pair {-ratio 2}] found mag
    dict get $found error
} -match glob -result "*unknown option -ratio*"

# Wiring of one net in a saved .mag: the rectangles joined to the label
# point through Metal1, Metal2 and Metal3 and their vias. Returns the count
# of via1 and via2 cuts and the area of each metal in um2.
proc net_wiring {mag x y} {
    set planes {metal1 {metal1 via1} metal2 {via1 metal2 via2} metal3 {via2 metal3}}
    set rects {}
    foreach layer {metal1 via1 metal2 via2 metal3} {
        foreach rect [mag_rects $mag $layer] {
            lappend rects [list $layer {*}$rect]
        }
    }
    set seen [lmap rect $rects {lassign $rect layer x0 y0 x1 y1
        expr {$layer eq "metal2" && $x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1}}]
    set queue [lsearch -all $seen 1]
    while {[llength $queue] > 0} {
        set queue [lassign $queue index]
        lassign [lindex $rects $index] layer ax0 ay0 ax1 ay1
        set index 0
        foreach other $rects {
            lassign $other other_layer bx0 by0 bx1 by1
            if {![lindex $seen $index]} {
                set shared 0
                dict for {plane members} $planes {
                    if {$layer in $members && $other_layer in $members} {
                        set shared 1
                    }
                }
                set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set along [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$shared && $across > -1e-6 && $along > -1e-6 && $across + $along > 1e-6} {
                    lset seen $index 1
                    lappend queue $index
                }
            }
            incr index
        }
    }
    set wiring [dict create via1 0 via2 0 metal1 0.0 metal2 0.0 metal3 0.0]
    foreach rect $rects flag $seen {
        if {$flag} {
            lassign $rect layer x0 y0 x1 y1
            if {[string match via* $layer]} {
                dict incr wiring $layer
            } else {
                dict set wiring $layer [expr {[dict get $wiring $layer] + ($x1 - $x0) * ($y1 - $y0)}]
            }
        }
    }
    dict for {layer value} $wiring {
        if {[string match metal* $layer]} {
            dict set wiring $layer [format %.4f $value]
        }
    }
    return $wiring
}

proc pair_wiring {run options} {
    lassign [draw_case $run cc_pair $options] found mag
    set wiring {}
    dict for {port place} [dict get [dict get $found value] ports] {
        lassign $place layer x y
        dict set wiring $port [net_wiring $mag $x $y]
    }
    return $wiring
}

# Over two rows the nearer drain and gate rails change letter, so A and B
# carry the same strips, rails, straps and vias.
test cc-12 {two rows: A and B drains and gates have the same wiring} -body {
    set wiring [pair_wiring cc_wiring {-w 2 -l 1 -pattern DABBAD/DBAABD}]
    list [expr {[dict get $wiring DA] eq [dict get $wiring DB]}] \
        [expr {[dict get $wiring GA] eq [dict get $wiring GB]}] \
        [dict get $wiring DA via1] [dict get $wiring DA via2]
} -result {1 1 4 4}

# One row has no straps, and its strips differ by one rail pitch. Hand
# calculation: each rail runs 9.68 um, from 0.25 um before the first device
# to 0.25 um after the last (six at a 1.6 um pitch, 1.18 um wide), and is
# 0.4 um high, 3.872 um2, less the two 0.2 um via1 cuts that Magic keeps
# apart, 3.792 um2.
test cc-13 {one row: A and B drains have the same rails and vias} -body {
    set wiring [pair_wiring cc_wiring_row {-w 1 -l 0.5 -fingers 2}]
    lmap port {DA DB GA GB} {
        dict remove [dict get $wiring $port] metal1
    }
} -result [lrepeat 4 {via1 2 via2 0 metal2 3.7920 metal3 0.0000}]

# ============================================================================
# Bench
# ============================================================================

set deck build/bench/primitives_tb_pair.spice
set cells {pair_nmos pair_nmos_small pair_pmos}
set standins [read_file tests/cases/pair_standins.spice]

proc pair_case {run vos_n vos_s vos_p {standins ""}} {
    global deck cells
    if {$standins eq ""} {
        set standins $::standins
    }
    return [run_bench pair_$run $deck $cells \
        ".param vdd=3.3 vos_n=$vos_n vos_s=$vos_s vos_p=$vos_p\n$standins"]
}

# Hand calculation: each stand-in needs its B gate vos above its A gate for
# equal currents, so the bench reads V(GB) - V(GA) = vos. The stand-ins' 10 mS
# and the bench's 1e7 Ohm give a loop gain of 1e5, which reads 0.5 mV as
# 0.499995 mV.
test pair-bench-1 {hand calculation, 0.5 mV on each cell, the small pair negative} -body {
    lassign [pair_case hand 0.5e-3 -0.5e-3 0.5e-3] code figures
    rounded $figures 4
} -result {offset_mv 0.5000 offset_signed_mv 0.5000 offset_mv 0.5000 offset_small_signed_mv -0.5000 offset_mv 0.5000 offset_pmos_signed_mv 0.5000}

test pair-bench-2 {the other signs} -body {
    lassign [pair_case senses -0.5e-3 0.5e-3 -0.5e-3] code figures
    rounded $figures 4
} -result {offset_mv 0.5000 offset_signed_mv -0.5000 offset_mv 0.5000 offset_small_signed_mv 0.5000 offset_mv 0.5000 offset_pmos_signed_mv -0.5000}

test pair-bench-3 {just past the 0.5 mV bound on pair_nmos, just inside on the others} -body {
    lassign [pair_case bound 0.505e-3 -0.495e-3 0.495e-3] code figures
    rounded $figures 4
} -result {offset_mv 0.5050 offset_signed_mv 0.5050 offset_mv 0.4950 offset_small_signed_mv -0.4950 offset_mv 0.4950 offset_pmos_signed_mv 0.4950}

test pair-bench-4 {just past the bound on pair_pmos, just inside on pair_nmos} -body {
    lassign [pair_case bound_pmos -0.495e-3 0.2e-3 -0.505e-3] code figures
    rounded $figures 4
} -result {offset_mv 0.4950 offset_signed_mv -0.4950 offset_mv 0.2000 offset_small_signed_mv 0.2000 offset_mv 0.5050 offset_pmos_signed_mv -0.5050}

test pair-bench-5 {unequal offsets, the larger on pair_nmos} -body {
    lassign [pair_case order 0.4e-3 0.3e-3 0.1e-3] code figures
    rounded $figures 4
} -result {offset_mv 0.4000 offset_signed_mv 0.4000 offset_mv 0.3000 offset_small_signed_mv 0.3000 offset_mv 0.1000 offset_pmos_signed_mv 0.1000}

test pair-bench-6 {unequal offsets in the other order} -body {
    lassign [pair_case order_back 0.1e-3 0.3e-3 0.4e-3] code figures
    rounded $figures 4
} -result {offset_mv 0.1000 offset_signed_mv 0.1000 offset_mv 0.3000 offset_small_signed_mv 0.3000 offset_mv 0.4000 offset_pmos_signed_mv 0.4000}

test pair-bench-7 {a dead B side reads at the 1 V limit of the gate swing} -body {
    set dead [regsub {Gb DB S gbi S 1e-2} $standins {Gb DB S gbi S 0}]
    lassign [pair_case dead 0 0 0 $dead] code figures
    rounded $figures 1
} -result {offset_mv 1000.0 offset_signed_mv 1000.0 offset_mv 0.0 offset_small_signed_mv 0.0 offset_mv 0.0 offset_pmos_signed_mv 0.0}

test pair-bench-11 {every figure that a row reads from the bench is printed} -body {
    lassign [pair_case rows 0.5e-3 -0.5e-3 0.5e-3] code figures
    unprinted signoff/primitives.toml pair $figures
} -result {}

test pair-bench-8 {a missing cell prints no figure} -body {
    lassign [pair_case missing 0 0 0 [regsub {\.subckt pair_pmos.*} $standins {}]] code figures output
    list $figures [regexp {unknown subckt} $output]
} -result {{} 1}

test pair-bench-9 {a cell with the wrong ports prints no figure} -body {
    set garbled [regsub {pair_pmos DA DB GA GB S WELL SUB} $standins {pair_pmos DA DB GA GB S SUB}]
    lassign [pair_case garbled 0 0 0 $garbled] code figures output
    list $figures [regexp {Error} $output]
} -result {{} 1}

test pair-bench-10 {a missing deck fails} -body {
    run_bench pair_nodeck build/bench/nosuch.spice $cells ""
} -returnCodes error -match glob -result "*no such file*"

cleanupTests
