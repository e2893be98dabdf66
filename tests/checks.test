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
# width and pitch, with a MIM plate in it so that the cell holds a device.
# Hand calculation: west and east run from 0.35 to 4.65 um, 8 steps and 9
# contacts; south and north have 22.
set drawn [file join $::tests_root build tests checks_drawn]
file delete -force $drawn

proc drawn_ring {options} {
    set gds [file join $::drawn case.gds]
    if {![file exists $gds]} {
        run_magic $::drawn [file join $::tests_root tests cases draw.tcl] \
            [list ROOT $::tests_root PRIMITIVE substrate_ring \
            OPTIONS {-box {0 0 10 5} -width 0.5 -pitch 0.5}]
        exec klayout -b -r [file join $::tests_root tests cases plate.rb] \
            -rd gds=$gds -rd cell=case -rd box=4\ 1.5\ 6\ 3.5
    }
    run_check ring $gds [concat {cell case} $options]
}

test ring-check-15 {drawn ring: least contacts against a hand calculation} -body {
    drawn_ring {}
} -result "0: check ring case: pass (1 ring, least 9 contacts on a side, west of the substrate ring)"

test ring-check-16 {drawn ring: a limit of 9 passes and 10 fails} -body {
    list [string range [drawn_ring {contacts 9}] 0 0] [string range [drawn_ring {contacts 10}] 0 0]
} -result {0 1}

test ring-check-17 {a missing input fails without figures} -body {
    run_check ring [file join $::cases nothing.gds] {cell nothing}
} -match glob -result "2: check ring nothing: error, no input *nothing.gds'"

test ring-check-18 {a garbled input fails} -body {
    set garbled [file join $::cases garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a layout"
    close $handle
    run_check ring $garbled {cell garbled}
} -match glob -result "2: check ring garbled: error, input * cannot be read: *"

test ring-check-19 {a garbled contact limit fails} -body {
    list [check_case ring ring_pass {contacts two}] [check_case ring ring_pass {contacts 0}]
} -match glob -result "{2: *: error, contacts must be a whole number*} {2: *: error, contacts must be a whole number*}"

test ring-check-20 {a cell that is not in the input fails} -body {
    run_check ring [file join $::cases ring_pass.gds] {cell other}
} -match glob -result "2: check ring other: error, *"

# Hand calculation: ring_l has a cut every 0.5 um on the centre line of the
# loop. The inner east side has cuts at y 4.25 to 8.25 um, 9 in all, of
# which the two at its ends sit in corners and count on the north sides,
# so 7 remain and are the least. Counted against the bounding box of the
# hole, the three east stretches would share 24 and north would be least
# with 10.
test ring-check-21 {L-shaped ring: least contacts against a hand calculation} -body {
    check_case ring ring_l
} -result "0: check ring ring_l: pass (1 ring, least 7 contacts on a side, east at x 4.00 um of the substrate ring)"

test ring-check-22 {L-shaped ring: a limit of 7 passes and 8 fails on the inner east side} -body {
    list [check_case ring ring_l {contacts 7}] [check_case ring ring_l {contacts 8}]
} -result [list \
    "0: check ring ring_l: pass (1 ring, least 7 contacts on a side, east at x 4.00 um of the substrate ring)" \
    "1: check ring ring_l: fail (1 ring, least 7 contacts on a side, east at x 4.00 um of the substrate ring):\
    east side at x 4.00 um of the substrate ring at (-0.50, -0.50) has 7 contacts, under 8"]

test ring-check-23 {L-shaped ring: an inner side without contacts fails} -body {
    check_case ring ring_l_east_0
} -result "1: check ring ring_l_east_0: fail (1 ring, least 0 contacts on a side, east at x 4.00 um of the substrate ring):\
    east side at x 4.00 um of the substrate ring at (-0.50, -0.50) has 0 contacts, under 2"

test ring-check-24 {L-shaped ring: 2 contacts on the inner east side pass and 1 fails} -body {
    list [check_case ring ring_l_east_2] [check_case ring ring_l_east_1]
} -result [list \
    "0: check ring ring_l_east_2: pass (1 ring, least 2 contacts on a side, east at x 4.00 um of the substrate ring)" \
    "1: check ring ring_l_east_1: fail (1 ring, least 1 contact on a side, east at x 4.00 um of the substrate ring):\
    east side at x 4.00 um of the substrate ring at (-0.50, -0.50) has 1 contact, under 2"]

test ring-check-25 {L-shaped ring: the least of the two north sides in both orders} -body {
    list [check_case ring ring_l_low_least] [check_case ring ring_l_high_least]
} -result [list \
    "0: check ring ring_l_low_least: pass (1 ring, least 5 contacts on a side, north at y 4.00 um of the substrate ring)" \
    "0: check ring ring_l_high_least: pass (1 ring, least 5 contacts on a side, north at y 8.00 um of the substrate ring)"]

# ring_u has 4 cuts on each side of its arms and its notch, and 6 or 8 on
# the outer sides
test ring-check-31 {U-shaped ring: every side passes with its contacts} -body {
    check_case ring ring_u
} -result "0: check ring ring_u: pass (1 ring, least 4 contacts on a side, north at y 4.00 um of the substrate ring)"

test ring-check-32 {U-shaped ring: the top of either arm with 1 contact fails and is told from the other} -body {
    list [check_case ring ring_u_right_1] [check_case ring ring_u_left_1]
} -result [list \
    "1: check ring ring_u_right_1: fail (1 ring, least 1 contact on a side,\
    north at y 8.00 um from x 8.00 to 12.00 um of the substrate ring): north side at y 8.00 um\
    from x 8.00 to 12.00 um of the substrate ring at (-0.50, -0.50) has 1 contact, under 2" \
    "1: check ring ring_u_left_1: fail (1 ring, least 1 contact on a side,\
    north at y 8.00 um from x 0.00 to 4.00 um of the substrate ring): north side at y 8.00 um\
    from x 0.00 to 4.00 um of the substrate ring at (-0.50, -0.50) has 1 contact, under 2"]

test ring-check-26 {a cell that is not in the input is named} -body {
    run_check ring [file join $::cases ring_pass.gds] {cell other}
} -match glob -result "2: check ring other: error, no cell other in *ring_pass.gds"

test ring-check-27 {an input without a cell, or with two top cells and none given, fails} -body {
    list [run_check ring [file join $::cases no_cell.gds]] [run_check ring [file join $::cases two_cells.gds]]
} -match glob -result "{2: check ring no_cell: error, no cell in *no_cell.gds}\
    {2: check ring two_cells: error, 2 top cells in *two_cells.gds, give one with -rd cell=}"

test ring-check-28 {a report in a folder that does not exist fails before the check} -body {
    check_case ring ring_pass [list report [file join $::cases nofolder ring_pass.lyrdb]]
} -match glob -result "2: check ring ring_pass: error, report folder of *nofolder/ring_pass.lyrdb is missing"

test ring-check-29 {an empty cell, or a ring around no device, cannot be checked} -body {
    list [check_case ring empty] [check_case ring ring_no_device]
} -result [list "2: check ring empty: error, no MOS gate, rppd body or MIM plate in the cell" \
    "2: check ring ring_no_device: error, no MOS gate, rppd body or MIM plate in the cell"]

test ring-check-30 {GatPoly over no Activ is no device} -body {
    check_case ring ring_poly_only
} -result "2: check ring ring_poly_only: error, no MOS gate, rppd body or MIM plate in the cell"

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
} -match glob -result "2: check latch_up nothing: error, no input *nothing.gds'"

test latch-check-11 {a garbled input fails} -body {
    set garbled [file join $::cases garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a layout"
    close $handle
    run_check latch_up $garbled {cell garbled}
} -match glob -result "2: check latch_up garbled: error, input * cannot be read: *"

test latch-check-12 {a contact off the tie that touches its edge makes no tie} -body {
    check_case latch_up latch_cut_outside
} -result "1: check latch_up latch_cut_outside: fail (no substrate tie, N+ at (5.75, 0.00))"

test latch-check-13 {a contact over the tie edge by 0.005 um makes no tie, one flush inside does} -body {
    list [check_case latch_up latch_cut_overlap] [check_case latch_up latch_cut_flush]
} -result [list "1: check latch_up latch_cut_overlap: fail (no substrate tie, N+ at (5.75, 0.00))" \
    "0: check latch_up latch_cut_flush: pass (farthest N+ at 5.00 um)"]

test latch-check-15 {a cell that is not in the input fails} -body {
    run_check latch_up [file join $::cases latch_20.gds] {cell other}
} -match glob -result "2: check latch_up other: error, no cell other in *latch_20.gds"

test latch-check-16 {an input without a cell, or with two top cells and none given, fails} -body {
    list [run_check latch_up [file join $::cases no_cell.gds]] [run_check latch_up [file join $::cases two_cells.gds]]
} -match glob -result "{2: check latch_up no_cell: error, no cell in *no_cell.gds}\
    {2: check latch_up two_cells: error, 2 top cells in *two_cells.gds, give one with -rd cell=}"

test latch-check-17 {a report in a folder that does not exist fails before the check} -body {
    list [check_case latch_up latch_20 [list report [file join $::cases nofolder latch_20.lyrdb]]] \
        [check_case latch_up latch_no_nplus [list report [file join $::cases nofolder latch_no_nplus.lyrdb]]]
} -match glob -result "{2: check latch_up latch_20: error, report folder of *nofolder/latch_20.lyrdb is missing}\
    {2: check latch_up latch_no_nplus: error, report folder of *nofolder/latch_no_nplus.lyrdb is missing}"

test latch-check-18 {an empty cell, or N+ and a tie without a device, cannot be checked} -body {
    list [check_case latch_up empty] [check_case latch_up latch_no_device]
} -result [list "2: check latch_up empty: error, no MOS gate, rppd body or MIM plate in the cell" \
    "2: check latch_up latch_no_device: error, no MOS gate, rppd body or MIM plate in the cell"]

test latch-check-19 {GatPoly over no Activ is no device} -body {
    check_case latch_up latch_poly_only
} -result "2: check latch_up latch_poly_only: error, no MOS gate, rppd body or MIM plate in the cell"

test latch-check-20 {a MOS gate, an rppd body or a MIM plate alone is a cell to check} -body {
    list [check_case latch_up latch_mos_only] [check_case latch_up latch_rppd_only] [check_case latch_up latch_mim_only]
} -result [list "1: check latch_up latch_mos_only: fail (no substrate tie, N+ at (4.00, 2.00))" \
    "0: check latch_up latch_rppd_only: pass (no N+ outside an n-well)" \
    "0: check latch_up latch_mim_only: pass (no N+ outside an n-well)"]

# Hand calculation: the N+ square runs from x 25.5 to 26 um. Its west edge
# lies 1.5 um from the tie whose contact is off it, and its east edge 25 um
# from the strip, which is the distance that counts.
test latch-check-14 {a tie with its contact off it does not shorten the distance} -body {
    check_case latch_up latch_cut_off_near
} -match glob -result "1: check latch_up latch_cut_off_near: fail (farthest N+ at 25.00 um, over 20 um, at *)"

cleanupTests
