# ----------------------------------------------------------------------------
# layout.test    Rings, mirror and the test-cell layout script in Magic
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] magic.tcl]

# Substrate ring, hand calculation for a 10 x 5 um box, 0.5 um width and pitch:
# south and north run from -0.35 to 10.35 um, 21 steps of 0.51 um and 22
# contacts; west and east run from 0.35 to 4.65 um, 8 steps and 9 contacts.
test ring-1 {contacts on each side against a hand calculation} -body {
    lassign [draw_case ring_hand substrate_ring {-box {0 0 10 5} -width 0.5 -pitch 0.5}] found mag
    dict get [dict get $found value] contacts
} -result {south 22 north 22 west 9 east 9}

test ring-2 {contacts drawn equal contacts counted} -body {
    lassign [draw_case ring_drawn substrate_ring {-box {0 0 10 5} -width 0.5 -pitch 0.5}] found mag
    llength [mag_rects $mag hvpsubdiffcont]
} -result 62

test ring-3 {contact spacing keeps the pitch less the cut} -body {
    lassign [draw_case ring_space substrate_ring {-box {0 0 6 4} -width 0.8 -pitch 0.36}] found mag
    set least [least_spacing [mag_rects $mag hvpsubdiffcont]]
    expr {$least >= 0.18 - 1e-6 && $least <= 0.21}
} -result 1

test ring-4 {pitch just under 0.36 um fails} -body {
    lassign [draw_case ring_pitch substrate_ring {-box {0 0 4 4} -pitch 0.355}] found mag
    dict get $found error
} -match glob -result "*pitch 0.355 is under 0.36*"

test ring-5 {pitch of 0.36 um draws} -body {
    lassign [draw_case ring_pitch_ok substrate_ring {-box {0 0 4 4} -pitch 0.36}] found mag
    dict exists $found value
} -result 1

test ring-6 {width just under 0.3 um fails} -body {
    lassign [draw_case ring_width substrate_ring {-box {0 0 4 4} -width 0.295}] found mag
    dict get $found error
} -match glob -result "*width 0.295 is under 0.3*"

test ring-7 {an empty box fails} -body {
    lassign [draw_case ring_empty substrate_ring {-box {4 0 4 4}}] found mag
    dict get $found error
} -match glob -result "*is empty*"

test ring-8 {a garbled option fails} -body {
    lassign [draw_case ring_garbled substrate_ring {-box {0 0 4 4} -width wide}] found mag
    dict get $found error
} -match glob -result "*width must be a positive number*"

test ring-12 {a garbled box fails} -body {
    lassign [draw_case ring_box substrate_ring {-box {0 0 four 4}}] found mag
    dict get $found error
} -match glob -result "*box must be four numbers*"

# Thick oxide across the middle of the south side of an hv loop around a
# 4 x 2 um box. Magic grows it 0.27 um past the diffusion, 1.04 um across a
# 0.5 um loop. Across a 0.3 um loop it measured 0.755 um without the mask
# hint, under the 0.86 um of TGO.f, and the hint makes it 0.86 um.
proc thick_across {run primitive width} {
    set folder [file join $::tests_root build tests $run]
    file delete -force $folder
    lassign [run_magic $folder [file join $::tests_root tests cases thick_oxide.tcl] \
        [list ROOT $::tests_root PRIMITIVE $primitive \
        OPTIONS [list -box {0 0 4 2} -width $width -pitch 0.36]]] code output
    set y [expr {-$width / 2.0}]
    foreach area [dict get [results $output] areas] {
        lassign $area x0 y0 x1 y1
        if {$x0 <= 2 && $x1 >= 2 && $y0 <= $y && $y1 >= $y} {
            return [format %.3f [expr {$y1 - $y0}]]
        }
    }
    return none
}

test ring-13 {thick oxide across a 0.5 um hv loop} -body {
    thick_across thick_wide substrate_ring 0.5
} -result 1.040

test ring-14 {thick oxide across a 0.3 um hv loop meets TGO.f} -body {
    list [thick_across thick_narrow substrate_ring 0.3] [thick_across thick_well nwell_ring 0.3]
} -result {0.860 0.860}

test ring-9 {the n-well ring fills its box with well} -body {
    lassign [draw_case well_fill nwell_ring {-box {0 0 6 4}}] found mag
    list [dict get [dict get $found value] bbox] [llength [mag_rects $mag nwell]]
} -result {{-1.12 -1.12 7.12 5.12} 1}

test ring-10 {the n-well ring without fill leaves the inside open} -body {
    lassign [draw_case well_open nwell_ring {-box {0 0 6 4} -fill 0}] found mag
    llength [mag_rects $mag nwell]
} -result 4

test ring-11 {a box too small for an open well fails} -body {
    lassign [draw_case well_small nwell_ring {-box {0 0 1 1} -fill 0}] found mag
    dict get $found error
} -match glob -result "*too small*"

# Mirror

test mirror-1 {default pattern and one device a slot} -body {
    lassign [draw_case mirror_row hv_mirror {-fingers 2 -ratio 2 -dummies 1}] found mag
    list [dict get [dict get $found value] pattern] [count_uses $mag]
} -result {DBABBABD 8}

test mirror-2 {two rows are joined by Metal3 straps} -body {
    lassign [draw_case mirror_rows hv_mirror {-type pmos -pattern DABBAD/DBAABD}] found mag
    list [dict get [dict get $found value] pattern] [count_uses $mag] \
        [expr {[llength [mag_rects $mag metal3]] > 0}]
} -result {DABBAD/DBAABD 12 1}

test mirror-3 {ports of a two-output mirror} -body {
    lassign [draw_case mirror_outputs hv_mirror {-fingers 1 -ratio {1 1} -dummies 1}] found mag
    lsort [dict keys [dict get [dict get $found value] ports]]
} -result {DA DB DC G S}

test mirror-8 {dummy rows above and below, ports on the middle row} -body {
    lassign [draw_case mirror_dummy_rows hv_mirror {-pattern DDDDDD/DABBAD/DDDDDD}] found mag
    list [count_uses $mag] [lsort [dict keys [dict get [dict get $found value] ports]]]
} -result {18 {DA DB G S}}

test mirror-9 {a garbled diode option fails} -body {
    lassign [draw_case mirror_diode hv_mirror {-diode maybe}] found mag
    dict get $found error
} -match glob -result "*diode must be 0 or 1*"

test mirror-4 {a pattern without a reference fails} -body {
    lassign [draw_case mirror_noref hv_mirror {-pattern DBBD}] found mag
    dict get $found error
} -match glob -result "*must hold A*"

test mirror-5 {an unknown device type fails} -body {
    lassign [draw_case mirror_type hv_mirror {-type npn}] found mag
    dict get $found error
} -match glob -result "*nmos or pmos*"

test mirror-6 {an unknown option fails} -body {
    lassign [draw_case mirror_option hv_mirror {-fingerz 2}] found mag
    dict get $found error
} -match glob -result "*unknown option -fingerz*"

test mirror-7 {a negative width fails} -body {
    lassign [draw_case mirror_width hv_mirror {-w -1}] found mag
    dict get $found error
} -match glob -result "*w must be a positive number*"

# Test-cell layout script

proc layout_script {run cell {edit {}}} {
    set folder [file join $::tests_root build tests $run]
    file delete -force $folder
    file mkdir [file join $folder blocks]
    file copy [file join $::tests_root primitives] $folder
    file copy [file join $::tests_root blocks primitives] [file join $folder blocks]
    if {$edit ne ""} {
        {*}$edit [file join $folder blocks primitives sizes.tcl]
    }
    set gds [file join $folder build $cell.gds]
    lassign [run_magic $folder [file join $folder blocks primitives layout.tcl] \
        [list CELL $cell GDS $gds]] code output
    return [list $code [file exists $gds] $output]
}

proc garble {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {w        2.0} $text {w        two}]
    close $handle
}

test script-1 {the script writes a GDS} -body {
    lrange [layout_script script_good mirror_nmos] 0 1
} -result {0 1}

test script-2 {an unknown cell fails} -body {
    lassign [layout_script script_cell nosuch] code written output
    list $code $written [regexp {no layout recipe} $output]
} -result {1 0 1}

test script-3 {a garbled size file fails} -body {
    lassign [layout_script script_garbled mirror_nmos garble] code written output
    list $code $written [regexp {w must be a positive number} $output]
} -result {1 0 1}

test script-4 {a missing size file fails} -body {
    lassign [layout_script script_missing mirror_nmos {file delete}] code written output
    list $code $written
} -result {1 0}

cleanupTests
