# ----------------------------------------------------------------------------
# wide_metal.test    Wide-metal spacing check on drawn test layouts
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rule [file join $root rules wide_metal.drc]
set folder [file join $root build tests wide_metal]

file delete -force $folder
file mkdir $folder
exec klayout -b -r [file join $root tests cases wide_metal.rb] -rd folder=$folder 2>@1

# Run the check on one layout; returns {exit-code result-lines}, with each
# result line less its "check wide_metal NAME: " head
proc check_layout {input args} {
    global rule
    set code 0
    if {[catch {exec klayout -b -r $rule -rd input=$input {*}$args 2>@1} output]} {
        set code 1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $::errorCode 2]
        }
    }
    set results {}
    foreach line [split $output \n] {
        if {[regexp {^check wide_metal \S+: (.*)$} $line -> text]} {
            lappend results $text
        }
    }
    if {$results eq {}} {
        set results none
    }
    return [list $code [join $results \n]]
}

proc check_case {name} {
    global folder
    return [check_layout [file join $folder $name.gds] -rd cell=$name \
        -rd report=[file join $folder $name.lyrdb]]
}

proc passed {space layer} {
    return [list 0 "pass (least space $space um on $layer beside a wide line)"]
}

proc failed {count space layer limit} {
    set noun [expr {$count == 1 ? "violation" : "violations"}]
    return [list 1 "fail $count $noun, least space $space um on $layer beside a wide line (limit $limit um)"]
}

set no_run [list 0 "pass (no run of metal within 20 um beside a wide line)"]
set no_wide [list 0 "pass (no wide line)"]

# Hand calculation

# The wide line runs to y = 0.5 um and the neighbour's body starts at
# y = 0.8 um, 0.3 um away over 2.3 um of run. Its tab comes to y = 0.68 um,
# 0.18 um away, but over 0.5 um of run, which does not count.
test wide-metal-1 {hand calculation, least space beside a wide Metal1 line} -body {
    check_case hand
} -result [passed 0.300 Metal1]

# The 0.31 um line ends at y = 0.31 um and the neighbour starts at 0.525 um
test wide-metal-2 {hand calculation, a violation and its marker} -body {
    set found [check_case m1_space_past]
    set handle [open [file join $folder m1_space_past.lyrdb]]
    set text [read $handle]
    close $handle
    list $found [regexp -all {<item>} $text] \
        [regexp {edge-pair: \(1.7,0.525;0.5,0.525\)/\(0.5,0.31;1.7,0.31\)} $text]
} -result [list [failed 1 0.215 Metal1 0.220] 1 1]

# Metal1

test wide-metal-3 {Metal1 space of 0.22 um passes} -body {
    check_case m1_space_inside
} -result [passed 0.220 Metal1]

test wide-metal-4 {Metal1 space of 0.215 um fails} -body {
    check_case m1_space_past
} -result [failed 1 0.215 Metal1 0.220]

test wide-metal-5 {a line of exactly 0.3 um is not wide} -body {
    check_case m1_width_inside
} -result $no_wide

test wide-metal-6 {a run of 0.9 um does not count} -body {
    check_case m1_run_inside
} -result $no_run

test wide-metal-7 {a run of exactly 1 um does not count} -body {
    check_case m1_run_exact
} -result $no_run

test wide-metal-8 {a run of 1.01 um counts} -body {
    check_case m1_run_past
} -result [failed 1 0.215 Metal1 0.220]

# Metal2 to Metal5, 0.24 um

test wide-metal-9 {Metal3 space of 0.24 um passes} -body {
    check_case m3_space_inside
} -result [passed 0.240 Metal3]

test wide-metal-10 {Metal3 space of 0.235 um fails} -body {
    check_case m3_space_past
} -result [failed 1 0.235 Metal3 0.240]

test wide-metal-11 {a Metal3 line of exactly 0.39 um is not wide} -body {
    check_case m3_width_inside
} -result $no_wide

test wide-metal-12 {Metal2, Metal4 and Metal5 spaces of 0.235 um fail} -body {
    list [check_case m2_space_past] [check_case m4_space_past] [check_case m5_space_past]
} -result [list [failed 1 0.235 Metal2 0.240] [failed 1 0.235 Metal4 0.240] \
    [failed 1 0.235 Metal5 0.240]]

# Metal2 to Metal5, 0.6 um

test wide-metal-13 {Metal2 space of 0.6 um beside a 10.5 um line passes} -body {
    check_case m2_wide_inside
} -result [passed 0.600 Metal2]

test wide-metal-14 {Metal2 space of 0.595 um beside a 10.5 um line fails} -body {
    check_case m2_wide_past
} -result [failed 1 0.595 Metal2 0.600]

test wide-metal-15 {0.5 um passes beside a 9.5 um line} -body {
    check_case m2_wide_width
} -result [passed 0.500 Metal2]

test wide-metal-16 {0.5 um passes over a 9.5 um run} -body {
    check_case m2_wide_run
} -result [passed 0.500 Metal2]

test wide-metal-17 {0.5 um passes beside a 10 um line over a 10 um run} -body {
    check_case m2_wide_exact
} -result [passed 0.500 Metal2]

test wide-metal-18 {Metal5 space of 0.595 um beside a 10.5 um line fails} -body {
    check_case m5_wide_past
} -result [failed 1 0.595 Metal5 0.600]

test wide-metal-19 {a gap under both Metal2 limits is one violation} -body {
    check_case m2_both
} -result [failed 1 0.200 Metal2 0.240]

# TopMetal2

test wide-metal-20 {TopMetal2 space of 5 um passes} -body {
    check_case tm2_space_inside
} -result [passed 5.000 TopMetal2]

test wide-metal-21 {TopMetal2 space of 4.95 um fails} -body {
    check_case tm2_space_past
} -result [failed 1 4.950 TopMetal2 5.000]

test wide-metal-22 {a TopMetal2 line of exactly 5 um is not wide} -body {
    check_case tm2_width_inside
} -result $no_wide

test wide-metal-23 {a TopMetal2 run of exactly 50 um does not count} -body {
    check_case tm2_run_inside
} -result $no_run

# Counts and the least space

test wide-metal-24 {two violations, the smaller first} -body {
    check_case two_less_first
} -result [failed 2 0.200 Metal1 0.220]

test wide-metal-25 {two violations, the smaller last} -body {
    check_case two_more_first
} -result [failed 2 0.200 Metal1 0.220]

test wide-metal-26 {a gap between two wide lines is one violation} -body {
    check_case wide_wide
} -result [failed 1 0.215 Metal1 0.220]

test wide-metal-27 {the least space over Metal1 and TopMetal2} -body {
    check_case two_layers
} -result [failed 2 0.215 Metal1 0.220]

test wide-metal-28 {metal of another layer is no neighbour} -body {
    check_case other_layer
} -result $no_run

test wide-metal-29 {no wide line passes} -body {
    check_case narrow
} -result $no_wide

# Inputs that must fail

test wide-metal-30 {a missing input fails} -body {
    check_layout [file join $folder missing.gds] -rd cell=missing
} -match glob -result {2 {error, *missing.gds is missing}}

test wide-metal-31 {a garbled input fails} -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    check_layout $path -rd cell=garbled
} -match glob -result {2 {error, *cannot be read*}}

test wide-metal-32 {a truncated GDS fails} -body {
    set handle [open [file join $folder hand.gds] rb]
    set data [read $handle 200]
    close $handle
    set path [file join $folder truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    check_layout $path -rd cell=hand
} -match glob -result {2 {error, *cannot be read*}}

test wide-metal-33 {a cell that is not in the input fails} -body {
    check_layout [file join $folder hand.gds] -rd cell=nocell
} -match glob -result {2 {error, no cell nocell in *hand.gds}}

test wide-metal-34 {a report folder that does not exist fails} -body {
    check_layout [file join $folder hand.gds] -rd cell=hand \
        -rd report=[file join $folder nofolder hand.lyrdb]
} -match glob -result {2 {error, report folder*is missing}}

test wide-metal-35 {an input without a cell, or with two top cells and none given, fails} -body {
    list [check_layout [file join $folder no_cell.gds]] [check_layout [file join $folder two_cells.gds]]
} -match glob -result {{2 {error, no cell in *no_cell.gds}}\
    {2 {error, 2 top cells in *two_cells.gds, give one with -rd cell=}}}

test wide-metal-36 {no input given fails} -body {
    set code 0
    if {[catch {exec klayout -b -r $rule 2>@1} output]} {
        set code [lindex $::errorCode 2]
    }
    list $code [lsearch -all -inline -regexp [split $output \n] {^check }]
} -result {2 {{check wide_metal none: error, no input given (-rd input=GDS)}}}

# Cells without a device

set no_device [list 2 "error, no MOS gate, rppd body or MIM plate in the cell"]

test wide-metal-37 {an empty cell, or metal without a device, cannot be checked} -body {
    list [check_case empty] [check_case no_device]
} -result [list $no_device $no_device]

test wide-metal-38 {GatPoly over no Activ is no device} -body {
    check_case poly_only
} -result $no_device

test wide-metal-39 {an rppd body or a MIM plate alone is a cell to check} -body {
    list [check_case rppd_only] [check_case mim_only]
} -result [list [passed 0.220 Metal1] [passed 0.220 Metal1]]

cleanupTests
