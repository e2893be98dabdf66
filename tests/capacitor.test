# ----------------------------------------------------------------------------
# capacitor.test    cap_cmim array primitive and the capacitor bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here magic.tcl]

# ============================================================================
# Bench on ideal stand-in arrays
# ============================================================================

set deck build/bench/primitives_tb_capacitor.spice
set cells {capacitor_array capacitor_array_12 capacitor_array_30}
set standins [read_file tests/cases/capacitor_standins.spice]

proc capacitor_case {run gain gain_12 gain_30 {cells_text ""}} {
    global deck cells standins
    if {$cells_text eq ""} {
        set cells_text $standins
    }
    return [run_bench capacitor_$run $deck $cells \
        ".param vdd=3.3 gain=$gain gain_12=$gain_12 gain_30=$gain_30\n$cells_text"]
}

# Every cell is 1:4 (capacitor_array_12 as 2:8). Hand calculation: CB of
# 4.02 CA is 1.005 times 4, so 0.5 % high, and 3.98 CA is 0.5 % low.
test capacitor-bench-1 {hand calculation, 0.5 % high, low and exact} -body {
    lassign [capacitor_case hand 4.02 3.98 4.0] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.5000 ratio_signed_percent 0.5000 ratio_error_percent 0.5000 ratio_signed_12_percent -0.5000 ratio_error_percent 0.0000 ratio_signed_30_percent 0.0000}

test capacitor-bench-2 {the other senses} -body {
    lassign [capacitor_case senses 3.98 4.008 4.02] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.5000 ratio_signed_percent -0.5000 ratio_error_percent 0.2000 ratio_signed_12_percent 0.2000 ratio_error_percent 0.5000 ratio_signed_30_percent 0.5000}

test capacitor-bench-3 {just past the 0.5 % bound and just inside} -body {
    lassign [capacitor_case bound 4.0204 3.9804 4.0196] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.5100 ratio_signed_percent 0.5100 ratio_error_percent 0.4900 ratio_signed_12_percent -0.4900 ratio_error_percent 0.4900 ratio_signed_30_percent 0.4900}

test capacitor-bench-4 {unequal errors on two cells} -body {
    lassign [capacitor_case order_1 4.012 4.004 4.0] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.3000 ratio_signed_percent 0.3000 ratio_error_percent 0.1000 ratio_signed_12_percent 0.1000 ratio_error_percent 0.0000 ratio_signed_30_percent 0.0000}

test capacitor-bench-5 {unequal errors in the other order} -body {
    lassign [capacitor_case order_2 4.004 4.012 4.0] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.1000 ratio_signed_percent 0.1000 ratio_error_percent 0.3000 ratio_signed_12_percent 0.3000 ratio_error_percent 0.0000 ratio_signed_30_percent 0.0000}

test capacitor-bench-9 {every figure that a row reads from the bench is printed} -body {
    lassign [capacitor_case rows 4.02 3.98 4.0] code figures
    unprinted signoff/primitives.toml capacitor $figures
} -result {}

test capacitor-bench-6 {a missing cell prints no figure} -body {
    lassign [capacitor_case missing 4 4 4 \
        [regsub {\.subckt capacitor_array_30 .*} $standins {}]] code figures output
    list $figures [regexp {unknown subckt} $output]
} -result {{} 1}

test capacitor-bench-7 {a cell with the wrong ports prints no figure} -body {
    set garbled [regsub {capacitor_array_12 TOPA BOTA TOPB BOTB SUB} $standins \
        {capacitor_array_12 TOPA BOTA TOPB BOTB}]
    lassign [capacitor_case garbled 4 4 4 $garbled] code figures output
    list $figures [regexp {Error} $output]
} -result {{} 1}

test capacitor-bench-8 {a missing deck fails} -body {
    run_bench capacitor_nodeck build/bench/nosuch.spice $cells ""
} -returnCodes error -match glob -result "*no such file*"

# ============================================================================
# Array primitive in Magic
# ============================================================================

set draw [file join $::tests_root tests cases draw.tcl]

proc array_case {run options} {
    global draw
    set folder [file join $::tests_root build tests $run]
    file delete -force $folder
    lassign [run_magic $folder $draw [list ROOT $::tests_root PRIMITIVE cmim_array \
        OPTIONS $options]] code output
    return [list [results $output] [file join $folder case.mag]]
}

# Rectangles of one layer in um, at the scale written in the file
proc layer_rects {path layer} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set rects {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
        }
    }
    return $rects
}

# Area of the rectangles inside a window, in um2
proc area_in {rects window} {
    lassign $window wx0 wy0 wx1 wy1
    set area 0.0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set dx [expr {min($x1, $wx1) - max($x0, $wx0)}]
        set dy [expr {min($y1, $wy1) - max($y0, $wy0)}]
        if {$dx > 0 && $dy > 0} {
            set area [expr {$area + $dx * $dy}]
        }
    }
    return [format %.3f $area]
}

# For each active unit: TopVia2 cuts and TopMetal1 area in the channel
# above it, Via4 cuts and Metal5 area in the channel below it. Cuts are
# counted by area, 1.9 um and 1.0 um squares.
proc straps {found mag side} {
    set units [dict get [dict get $found value] units]
    set levels [lsort -real -unique [lmap unit $units {lindex $unit 2}]]
    set plate [expr {$side + 1.2}]
    set layers {}
    foreach layer {via6 metal6 via4 metal5} {
        dict set layers $layer [layer_rects $mag $layer]
    }
    set result {}
    foreach unit $units {
        lassign $unit letter x y
        if {$letter eq "D"} {
            continue
        }
        set row [lsearch -exact -real $levels $y]
        set above [expr {[lindex $levels [expr {$row + 1}]] - $plate / 2.0}]
        set below [expr {[lindex $levels [expr {$row - 1}]] + $plate / 2.0}]
        set up [list [expr {$x - 1.5}] [expr {$y + $plate / 2.0}] [expr {$x + 1.5}] $above]
        set down [list [expr {$x - 1.5}] $below [expr {$x + 1.5}] [expr {$y - $plate / 2.0}]]
        lappend result [list $letter \
            [expr {round([area_in [dict get $layers via6] $up] / (1.9 * 1.9))}] \
            [area_in [dict get $layers metal6] $up] \
            [expr {round([area_in [dict get $layers via4] $down] / (1.0 * 1.0))}] \
            [area_in [dict get $layers metal5] $down]]
    }
    return $result
}

test cmim-1 {default pattern, one kit unit a slot, ports} -body {
    lassign [array_case cmim_row {}] found mag
    set value [dict get $found value]
    list [dict get $value pattern] [count_uses $mag] [lsort [dict keys [dict get $value ports]]]
} -result {DDDDDDD/DBBABBD/DDDDDDD 21 {BOTA BOTB D TOPA TOPB}}

test cmim-2 {every A and B unit has the same straps and one via to each trunk} -body {
    lassign [array_case cmim_straps {-pattern DDDDD/DDBDD/DBABD/DDBDD/DDDDD}] found mag
    set straps [straps $found $mag 5.0]
    set shapes [lsort -unique [lmap strap $straps {lrange $strap 1 end}]]
    list [llength $straps] [lsort -unique [lmap strap $straps {lindex $strap 0}]] \
        [llength $shapes] [lindex $shapes 0 0] [lindex $shapes 0 2]
} -result {5 {A B} 1 1 1}

test cmim-3 {two active rows of 12 um units} -body {
    lassign [array_case cmim_rows {-w 12 -l 12 -units {2 8} -pattern DDDDDDD/DBBABBD/DBBABBD/DDDDDDD}] found mag
    set straps [straps $found $mag 12.0]
    list [count_uses $mag] [llength $straps] [llength [lsort -unique [lmap strap $straps {lrange $strap 1 end}]]]
} -result {28 10 1}

test cmim-4 {a unit side just under the kit's 2 um fails} -body {
    lassign [array_case cmim_small {-w 1.995}] found mag
    dict get $found error
} -match glob -result "*w 1.995 is outside the kit's 2.0 to 30.0 um*"

test cmim-5 {a unit side of 2 um draws} -body {
    lassign [array_case cmim_two {-w 2 -l 2}] found mag
    dict exists $found value
} -result 1

test cmim-6 {a unit side just over the kit's 30 um fails} -body {
    lassign [array_case cmim_large {-l 30.005}] found mag
    dict get $found error
} -match glob -result "*l 30.005 is outside*"

test cmim-7 {a pattern without a dummy ring fails} -body {
    lassign [array_case cmim_ring {-pattern DDDDD/BBABB/DDDDD}] found mag
    dict get $found error
} -match glob -result "*outer ring of the pattern must be dummies*"

test cmim-8 {a pattern of one row fails} -body {
    lassign [array_case cmim_flat {-pattern DBBABBD}] found mag
    dict get $found error
} -match glob -result "*needs a ring of dummies*"

test cmim-9 {unequal centroids fail} -body {
    lassign [array_case cmim_centroid {-units {1 3} -pattern DDDDDD/DABBBD/DDDDDD}] found mag
    dict get $found error
} -match glob -result "*centroids differ*"

test cmim-10 {a pattern that disagrees with the units fails} -body {
    lassign [array_case cmim_count {-units {1 2} -pattern DDDDDDD/DBBABBD/DDDDDDD}] found mag
    dict get $found error
} -match glob -result "*holds 4 units of B, the units list 2*"

test cmim-11 {a garbled units list fails} -body {
    lassign [array_case cmim_units {-units {1 four}}] found mag
    dict get $found error
} -match glob -result "*units must be a list of positive integers*"

test cmim-12 {a garbled side fails} -body {
    lassign [array_case cmim_side {-w five}] found mag
    dict get $found error
} -match glob -result "*w must be a positive number*"

test cmim-13 {an option without its value fails} -body {
    lassign [array_case cmim_value {-w 5 -l}] found mag
    dict get $found error
} -match glob -result "*-key value pairs*"

test cmim-14 {a letter missing from the pattern fails} -body {
    lassign [array_case cmim_letter {-units {1 4 2} -pattern DDDDDDD/DBBABBD/DDDDDDD}] found mag
    dict get $found error
} -match glob -result "*the pattern holds A, B, the units list gives A, B, C*"

cleanupTests
