# ----------------------------------------------------------------------------
# resistor.test    rppd array layout and the resistor bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]

# ============================================================================
# Bench on ideal stand-in pairs
# ============================================================================

set deck build/bench/primitives_tb_resistor.spice
set cells {resistor_array resistor_array_narrow resistor_array_wide}
set standins [read_file tests/cases/resistor_standins.spice]

proc resistor_case {run array narrow wide} {
    global deck cells standins
    return [run_bench resistor_$run $deck $cells \
        ".param vdd=3.3 k_array=$array k_narrow=$narrow k_wide=$wide\n$standins"]
}

# Every cell is 1:4. Hand calculation: RB = 4.008 RA is 4.008 / 4 = 1.002
# times the ratio, so 0.2 % high; 3.992 RA is 0.998 times, 0.2 % low.
test resistor-bench-1 {hand calculation, high, low and exact} -body {
    lassign [resistor_case hand 4.008 3.992 4] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.2000 ratio_signed_percent 0.2000 ratio_error_percent 0.2000 ratio_narrow_percent -0.2000 ratio_error_percent 0.0000 ratio_wide_percent 0.0000}

test resistor-bench-2 {the other senses} -body {
    lassign [resistor_case senses 3.992 4 4.008] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.2000 ratio_signed_percent -0.2000 ratio_error_percent 0.0000 ratio_narrow_percent 0.0000 ratio_error_percent 0.2000 ratio_wide_percent 0.2000}

test resistor-bench-3 {just past the 0.2 % bound, and just inside} -body {
    lassign [resistor_case bound 4.0081 4.0079 3.9919] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.2025 ratio_signed_percent 0.2025 ratio_error_percent 0.1975 ratio_narrow_percent 0.1975 ratio_error_percent 0.2025 ratio_wide_percent -0.2025}

test resistor-bench-4 {unequal errors, the larger on the first cell} -body {
    lassign [resistor_case order_first 4.012 4.004 4] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.3000 ratio_signed_percent 0.3000 ratio_error_percent 0.1000 ratio_narrow_percent 0.1000 ratio_error_percent 0.0000 ratio_wide_percent 0.0000}

test resistor-bench-5 {unequal errors, the larger on the last cell} -body {
    lassign [resistor_case order_last 4 4.004 4.012] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.0000 ratio_signed_percent 0.0000 ratio_error_percent 0.1000 ratio_narrow_percent 0.1000 ratio_error_percent 0.3000 ratio_wide_percent 0.3000}

test resistor-bench-6 {a factor of two reads as 100 %} -body {
    lassign [resistor_case double 8 2 4] code figures
    rounded $figures 2
} -result {ratio_error_percent 100.00 ratio_signed_percent 100.00 ratio_error_percent 50.00 ratio_narrow_percent -50.00 ratio_error_percent 0.00 ratio_wide_percent 0.00}

test resistor-bench-10 {every figure that a row reads from the bench is printed} -body {
    lassign [resistor_case rows 4.008 3.992 4] code figures
    unprinted signoff/primitives.toml resistor $figures
} -result {}

test resistor-bench-7 {a missing cell prints no figure} -body {
    lassign [run_bench resistor_missing $deck $cells \
        ".param vdd=3.3 k_array=4 k_narrow=4 k_wide=4\n[regsub {\.subckt resistor_array_wide .*} $standins {}]"] code figures output
    list $figures [regexp {unknown subckt} $output]
} -result {{} 1}

test resistor-bench-8 {a cell with the wrong ports prints no figure} -body {
    set garbled [regsub {resistor_array_narrow A1 A2 B1 B2 SUB} $standins {resistor_array_narrow A1 A2 B1 B2}]
    lassign [run_bench resistor_garbled $deck $cells \
        ".param vdd=3.3 k_array=4 k_narrow=4 k_wide=4\n$garbled"] code figures output
    list $figures [regexp {Error} $output]
} -result {{} 1}

test resistor-bench-9 {a missing deck fails} -body {
    run_bench resistor_nodeck build/bench/nosuch.spice $cells ""
} -returnCodes error -match glob -result "*no such file*"

# ============================================================================
# rppd array
# ============================================================================

set draw [file join $::tests_root tests cases draw.tcl]

proc draw_case {run options} {
    global draw
    set folder [file join $::tests_root build tests $run]
    file delete -force $folder
    lassign [run_magic $folder $draw [list ROOT $::tests_root PRIMITIVE rppd_array \
        OPTIONS $options]] code output
    return [list [results $output] [file join $folder case.mag]]
}

# Via1 count and Metal1 area of each column that holds a via, keyed by the
# via's centre x. Magic stores a via as its own type over both metals, so
# the Metal1 of a column is its Metal1 and via rectangles together.
proc column_heads {mag} {
    set vias [mag_rects $mag via1]
    set columns [dict create]
    foreach rect $vias {
        lassign $rect x0 y0 x1 y1
        dict incr columns [format %.3f [expr {($x0 + $x1) / 2.0}]]
    }
    set result [dict create]
    dict for {centre count} $columns {
        set area 0.0
        foreach rect [concat [mag_rects $mag metal1] $vias] {
            lassign $rect x0 y0 x1 y1
            if {$x0 <= $centre && $centre <= $x1} {
                set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
            }
        }
        dict set result $centre [list $count [format %.4f $area]]
    }
    return $result
}

test rppd-1 {default pattern, one kit unit a slot, ports} -body {
    lassign [draw_case rppd_row {-w 1 -l 4.5}] found mag
    set value [dict get $found value]
    list [dict get $value pattern] [count_uses $mag] [lsort [dict keys [dict get $value ports]]]
} -result {DBBABBBBABBD 12 {A1 A2 B1 B2 D}}

# Every link joins two heads, and every head has one via pad and a stub,
# so equal heads give every link of A and B the same via count and stub
# length; only the Metal2 track differs with the span.
test rppd-2 {every resistor unit has two via pads and the same Metal1} -body {
    lassign [draw_case rppd_heads {-w 1 -l 4.5}] found mag
    set heads [column_heads $mag]
    set resistor {}
    set dummy 0
    dict for {centre head} $heads {
        lassign $head count area
        if {$count == 2} {
            lappend resistor $area
        } elseif {$count == 1} {
            incr dummy
        }
    }
    list [llength $resistor] [llength [lsort -unique $resistor]] $dummy
} -result {10 1 2}

test rppd-3 {links of A and B alternate below and above the row} -body {
    lassign [draw_case rppd_links {-w 1 -l 4.5}] found mag
    set links [dict get [dict get $found value] links]
    list [lmap link [dict get $links A] {lindex $link 0}] \
        [lmap link [dict get $links B] {lindex $link 0}]
} -result {bottom {bottom top bottom top bottom top bottom}}

test rppd-4 {an odd unit count ends below the row} -body {
    lassign [draw_case rppd_odd {-w 1 -l 2 -units {A 1 B 3}}] found mag
    set ports [dict get [dict get $found value] ports]
    list [dict get [dict get $found value] pattern] \
        [expr {[lindex [dict get $ports A1] 2] > 0}] [expr {[lindex [dict get $ports A2] 2] < 0}] \
        [expr {[lindex [dict get $ports B2] 2] < 0}]
} -result {DBABBD 1 1 1}

test rppd-5 {a given pattern wins over the units} -body {
    lassign [draw_case rppd_pattern {-l 2 -pattern DABBBBAD}] found mag
    list [dict get [dict get $found value] pattern] [count_uses $mag]
} -result {DABBBBAD 8}

test rppd-6 {a unit width just under 0.5 um fails} -body {
    lassign [draw_case rppd_narrow {-w 0.495}] found mag
    dict get $found error
} -match glob -result "*w 0.495 is under the kit's 0.5 um*"

test rppd-7 {a unit length just under 0.5 um fails} -body {
    lassign [draw_case rppd_short {-l 0.495}] found mag
    dict get $found error
} -match glob -result "*l 0.495 is under the kit's 0.5 um*"

test rppd-8 {a unit width off the grid fails} -body {
    lassign [draw_case rppd_grid {-w 0.502}] found mag
    dict get $found error
} -match glob -result "*off the 5 nm grid*"

test rppd-9 {a garbled unit length fails} -body {
    lassign [draw_case rppd_garbled {-l long}] found mag
    dict get $found error
} -match glob -result "*l must be a positive number*"

test rppd-10 {a pattern with no resistor letter fails} -body {
    lassign [draw_case rppd_dummies {-pattern DDDD}] found mag
    dict get $found error
} -match glob -result "*holds no resistor letter*"

test rppd-11 {a pattern of two rows fails} -body {
    lassign [draw_case rppd_rows {-pattern DABD/DBAD}] found mag
    dict get $found error
} -match glob -result "*must be one row*"

test rppd-12 {garbled unit counts fail} -body {
    set errors {}
    foreach units {{A two} {A 2 B} {D 2} {A 0}} {
        lassign [draw_case rppd_units [list -units $units]] found mag
        lappend errors [expr {[dict exists $found error] && ![dict exists $found value]}]
    }
    set errors
} -result {1 1 1 1}

test rppd-13 {an unknown option fails} -body {
    lassign [draw_case rppd_option {-unitz 2}] found mag
    dict get $found error
} -match glob -result "*unknown option -unitz*"

test rppd-14 {a missing value fails} -body {
    lassign [draw_case rppd_value {-w}] found mag
    dict get $found error
} -match glob -result "*-key value pairs*"

# ============================================================================
# EXTBlock step
# ============================================================================

# GDS layers of each cell, from KLayout's text dump
proc gds_layers {gds} {
    set text_file [file rootname $gds].txt
    exec strm2txt $gds $text_file
    set text [read_file $text_file]
    set result [dict create]
    set cell ""
    foreach line [split $text \n] {
        if {[regexp {^begin_cell \{(\S+)\}} $line -> cell]} {
            dict set result $cell {}
        } elseif {[regexp {^(?:box|polygon|path) (\d+) (\d+)} $line -> layer type]} {
            dict set result $cell [lsort -unique [concat [dict get $result $cell] $layer/$type]]
        }
    }
    return $result
}

# Cells holding one layer
proc holding {layers layer} {
    set found {}
    dict for {cell list} $layers {
        if {$layer in $list} {
            lappend found $cell
        }
    }
    return [lsort $found]
}

proc layout_gds {run cell} {
    set folder [file join $::tests_root build tests $run]
    file delete -force $folder
    set gds [file join $folder $cell.gds]
    run_magic $folder [file join $::tests_root blocks primitives layout.tcl] [list CELL $cell GDS $gds]
    return $gds
}

set extblock [file join $::tests_root blocks primitives extblock.rb]

test extblock-1 {Magic alone writes the body without EXTBlock} -body {
    set layers [gds_layers [layout_gds extblock_magic resistor_array]]
    list [llength [holding $layers 128/0]] [holding $layers 111/0]
} -result {1 {}}

test extblock-2 {the script puts EXTBlock in the cell of the body} -body {
    set gds [layout_gds extblock_added resistor_array]
    exec klayout -b -r $extblock -rd gds=$gds
    set layers [gds_layers $gds]
    set bodies [holding $layers 128/0]
    list [expr {[llength $bodies] == 1}] [expr {[lindex $bodies 0] in [holding $layers 111/0]}]
} -result {1 1}

test extblock-3 {a GDS with no rppd is left as it was} -body {
    set gds [layout_gds extblock_mirror mirror_nmos]
    set before [file mtime $gds]
    set size [file size $gds]
    after 1100
    exec klayout -b -r $extblock -rd gds=$gds
    list [expr {[file mtime $gds] == $before}] [expr {[file size $gds] == $size}]
} -result {1 1}

test extblock-4 {no GDS given fails} -body {
    catch {exec klayout -b -r $extblock 2>@1} output
    regexp {no gds given} $output
} -result 1

cleanupTests
