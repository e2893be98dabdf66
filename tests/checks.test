# ----------------------------------------------------------------------------
# checks.test    Own ring and latch-up checks on small layouts
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] magic.tcl]

set cases [file join $::tests_root build tests checks]
file delete -force $cases
exec klayout -b -r [file join $::tests_root tests cases checks.rb] -rd out=$cases

# Run rules/CHECK.drc on a GDS with extra -rd options; returns the exit
# code and the check lines as "CODE: LINES"
proc run_check {check gds {options {}}} {
    set command [list klayout -b -r [file join $::tests_root rules $check.drc] -rd input=$gds]
    foreach {name value} $options {
        lappend command -rd $name=$value
    }
    set code 0
    if {[catch {exec {*}$command 2>@1} output]} {
        set code 1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $::errorCode 2]
        }
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^check }]
    return "$code: [join $lines \n]"
}

proc check_case {check name {options {}}} {
    run_check $check [file join $::cases $name.gds] [concat [list cell $name] $options]
}

# Farthest N+ printed by the latch-up check, or none
proc farthest {line} {
    if {[regexp {farthest N\+ at ([0-9.]+) um} $line -> value]} {
        return $value
    }
    return none
}

# ============================================================================
# Ring check
# ============================================================================

test ring-check-1 {a closed ring with the least contacts on a side passes} -body {
    check_case ring ring_pass
} -result "0: check ring ring_pass: pass (1 ring, least 2 contacts on a side, west of the substrate ring)"

test ring-check-2 {one contact fewer on a side fails} -body {
    check_case ring ring_west_1
} -match glob -result "1: check ring ring_west_1: fail (1 ring, least 1 contact on a side,\
    west of the substrate ring): west side of the substrate ring at (-0.50, -0.50) has 1 contact, under 2"

test ring-check-3 {a limit one above the contacts drawn fails every short side} -body {
    check_case ring ring_pass {contacts 3}
} -match glob -result "1: *west side * has 2 contacts, under 3, east side * has 2 contacts, under 3"

test ring-check-4 {a gap of one grid step in diffusion and Metal1 fails} -body {
    check_case ring ring_gap
} -match glob -result "1: check ring ring_gap: fail (1 ring, no single closed loop): open substrate ring\
    at (-0.50, -0.50), no closed substrate ring, 1 device outside a closed substrate ring"

# Hand calculation: a 0.005 um gap across the 0.5 um east side leaves
# 0.0025 um2 of diffusion without Metal1
test ring-check-5 {a gap of one grid step in Metal1 alone fails} -body {
    check_case ring ring_metal_gap
} -match glob -result "1: *substrate ring at (-0.50, -0.50) has 0.0025 um2 without Metal1"

test ring-check-6 {the least side is found on the west and on the east} -body {
    list [check_case ring ring_least_west] [check_case ring ring_least_east]
} -result [list \
    "0: check ring ring_least_west: pass (1 ring, least 3 contacts on a side, west of the substrate ring)" \
    "0: check ring ring_least_east: pass (1 ring, least 3 contacts on a side, east of the substrate ring)"]

test ring-check-7 {the short side is named in both orders} -body {
    set west [check_case ring ring_least_west {contacts 4}]
    set east [check_case ring ring_least_east {contacts 4}]
    list [regexp {west side of the substrate ring at \S+ \S+ has 3 contacts, under 4} $west] [regexp {east side} $west] \
        [regexp {east side of the substrate ring at \S+ \S+ has 3 contacts, under 4} $east] [regexp {west side} $east]
} -result {1 0 1 0}

test ring-check-8 {a layout without its ring fails} -body {
    check_case ring ring_missing
} -result "1: check ring ring_missing: fail (0 rings): no closed substrate ring,\
    1 device outside a closed substrate ring"

test ring-check-9 {MOS, rppd and MIM inside the ring pass} -body {
    check_case ring ring_devices
} -match glob -result "0: check ring ring_devices: pass (1 ring, *"

test ring-check-10 {a MIM plate or an rppd body outside the ring fails} -body {
    list [check_case ring ring_capacitor_outside] [check_case ring ring_resistor_outside]
} -match glob -result "{1: * 1 device outside a closed substrate ring} {1: * 1 device outside a closed substrate ring}"

test ring-check-11 {a tie away from the devices is not a ring} -body {
    check_case ring ring_tie
} -match glob -result "0: check ring ring_tie: pass (1 ring, *"

test ring-check-12 {a loop with two holes fails} -body {
    check_case ring ring_holes
} -match glob -result "1: *substrate ring at (-0.50, -0.50) has 2 holes"

test ring-check-13 {an n-well ring inside a substrate ring passes} -body {
    check_case ring ring_well
} -result "0: check ring ring_well: pass (2 rings, least 3 contacts on a side, west of the n-well ring)"

test ring-check-14 {an n-well ring with a gap fails} -body {
    check_case ring ring_well_gap
} -match glob -result "1: *: open n-well ring at (-0.50, -0.50)"

# A substrate ring drawn by the primitive around a 10 x 5 um box, 0.5 um
# width and pitch. Hand calculation: west and east run from 0.35 to
# 4.65 um, 8 steps and 9 contacts; south and north have 22.
proc drawn_ring {options} {
    set folder [file join $::tests_root build tests checks_drawn]
    if {![file exists [file join $folder case.gds]]} {
        run_magic $folder [file join $::tests_root tests cases draw.tcl] \
            [list ROOT $::tests_root PRIMITIVE substrate_ring \
            OPTIONS {-box {0 0 10 5} -width 0.5 -pitch 0.5}]
    }
    run_check ring [file join $folder case.gds] [concat {cell case} $options]
}

test ring-check-15 {drawn ring: least contacts against a hand calculation} -body {
    drawn_ring {}
} -result "0: check ring case: pass (1 ring, least 9 contacts on a side, west of the substrate ring)"

test ring-check-16 {drawn ring: a limit of 9 passes and 10 fails} -body {
    list [string range [drawn_ring {contacts 9}] 0 0] [string range [drawn_ring {contacts 10}] 0 0]
} -result {0 1}

test ring-check-17 {a missing input fails without figures} -body {
    run_check ring [file join $::cases nothing.gds] {cell nothing}
} -match glob -result "2: check ring nothing: fail (no input *nothing.gds')"

test ring-check-18 {a garbled input fails} -body {
    set garbled [file join $::cases garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a layout"
    close $handle
    run_check ring $garbled {cell garbled}
} -match glob -result "2: check ring garbled: fail (input * cannot be read: *)"

test ring-check-19 {a garbled contact limit fails} -body {
    list [check_case ring ring_pass {contacts two}] [check_case ring ring_pass {contacts 0}]
} -match glob -result "{2: *contacts must be a whole number*} {2: *contacts must be a whole number*}"

test ring-check-20 {a cell that is not in the input fails} -body {
    run_check ring [file join $::cases ring_pass.gds] {cell other}
} -match glob -result "2: check ring other: fail (*)"

# ============================================================================
# Latch-up check
# ============================================================================

test latch-check-1 {N+ at 19.9 um passes} -body {
    check_case latch_up latch_19_9
} -result "0: check latch_up latch_19_9: pass (farthest N+ at 19.90 um)"

test latch-check-2 {N+ at 20 um, the limit, passes} -body {
    check_case latch_up latch_20
} -result "0: check latch_up latch_20: pass (farthest N+ at 20.00 um)"

test latch-check-3 {N+ at 20.1 um fails} -body {
    check_case latch_up latch_20_1
} -match glob -result "1: check latch_up latch_20_1: fail (farthest N+ at 20.10 um, over 20 um, *)"

test latch-check-4 {N+ at 20.5 and 25 um reads 25 um in both orders} -body {
    set near [check_case latch_up latch_near_first]
    set far [check_case latch_up latch_far_first]
    list [string range $near 0 0] [farthest $near] [string range $far 0 0] [farthest $far]
} -result {1 25.00 1 25.00}

# Hand calculation: the far N+ corner lies 12 um and 15 um beyond the tie
# corner, hypot(12, 15) = 19.21 um; 15 and 15 um give 21.21 um, which a
# tie grown as a square would read as 15 um
test latch-check-5 {diagonal distances against a hand calculation} -body {
    set inside [check_case latch_up latch_diagonal_in]
    set outside [check_case latch_up latch_diagonal_out]
    list [string range $inside 0 0] [farthest $inside] [string range $outside 0 0] [farthest $outside]
} -result [list 0 [format %.2f [expr {hypot(12, 15)}]] 1 [format %.2f [expr {hypot(15, 15)}]]]

# Hand calculation: a 10 um N+ square centred in a 50 um ring hole is
# farthest at its centre, 25 um from every side; its corners are at 20 um
test latch-check-6 {the farthest point inside an N+ area} -body {
    farthest [check_case latch_up latch_centre]
} -result 25.00

test latch-check-7 {N+ inside an n-well is left out} -body {
    check_case latch_up latch_well
} -result "0: check latch_up latch_well: pass (farthest N+ at 19.00 um)"

test latch-check-8 {no tie, or a tie without a contact, fails} -body {
    list [check_case latch_up latch_no_tie] [check_case latch_up latch_floating_tie]
} -match glob -result "{1: *: fail (no substrate tie, *)} {1: *: fail (no substrate tie, *)}"

test latch-check-9 {a layout without N+ passes} -body {
    check_case latch_up latch_no_nplus
} -result "0: check latch_up latch_no_nplus: pass (no N+ outside an n-well)"

test latch-check-10 {a missing input fails without figures} -body {
    run_check latch_up [file join $::cases nothing.gds] {cell nothing}
} -match glob -result "2: check latch_up nothing: fail (no input *nothing.gds')"

test latch-check-11 {a garbled input fails} -body {
    set garbled [file join $::cases garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a layout"
    close $handle
    run_check latch_up $garbled {cell garbled}
} -match glob -result "2: check latch_up garbled: fail (input * cannot be read: *)"

cleanupTests
