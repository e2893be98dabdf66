# ----------------------------------------------------------------------------
# report.test    Sign-off rows without a value at a run
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases reports]

# Exit status and printed lines of the check on one case folder
proc check_case {name {folder ""}} {
    global root cases
    if {$folder eq ""} {
        set folder $cases
    }
    set command [list [info nameofexecutable] [file join $root blocks check_report.tcl] \
        [file join $folder $name report.json]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status [string map [list $folder/ ""] [split [string trim $output] \n]]]
}

test report-1 {every row with values passes, and the rows still waiting are named} -body {
    check_case all_present
} -result {0 {{check values all_present: pass (5 rows with a value at every run; no bench yet: loop; no layout yet: swing)}}}

test report-2 {a stretch row without a value at one corner fails, naming the row and the corner} -body {
    check_case one_corner
} -result {1 {{check values one_corner: fail (noise: 1 of 9 runs gave no value, the first at slow_hot)}}}

test report-3 {a binding row without a value at every corner fails} -body {
    check_case every_corner
} -result {1 {{check values every_corner: fail (gain: 9 of 9 runs gave no value, the first at typical)}}}

test report-4 {two rows without a value are both named, one of them at a mismatch sample} -body {
    check_case two_rows
} -result {1 {{check values two_rows: fail (gain: 9 of 9 runs gave no value, the first at typical)} {check values two_rows: fail (offset: 3 of 40 runs gave no value, the first at typical sample 7)}}}

test report-5 {a missing report cannot run} -body {
    check_case nothing
} -result {2 {{check values nothing: error, nothing/report.json is missing}}}

test report-6 {a report cut short cannot run} -body {
    check_case cut_short
} -match glob -result {2 {{check values cut_short: error, cut_short/report.json cannot be read: unexpected token *}}}

test report-7 {a report with its spec section renamed cannot run} -body {
    check_case renamed
} -result {2 {{check values renamed: error, the report has no 'spec' in checks}}}

test report-8 {a row text that is neither values nor a missing run cannot run} -body {
    check_case unread
} -result {2 {{check values unread: error, row noise reads '21.0 nV (at most 30) at fast_hot', which is neither values nor a missing run}}}

# The fixture was written by signoff 1.6c on a copy of the primitives
# configuration. Its capacitor deck printed ratio_signed_12_percent only
# above 0.029 %, so not at slow_cold, slow_hot and
# fast_devices_slow_passives, nor at 21 of the 40 samples, and four rows
# were added on that figure (binding, stretch, sampled) and on one that
# is never printed.
test report-9 {the rows without a value in a report that signoff wrote are all named} -body {
    check_case signoff_values [file join $root tests fixtures]
} -result {1 {{check values exp: fail (exp_binding: 3 of 9 runs gave no value, the first at slow_cold)} {check values exp: fail (exp_stretch: 3 of 9 runs gave no value, the first at slow_cold)} {check values exp: fail (exp_samples: 21 of 40 runs gave no value, the first at typical sample 1)} {check values exp: fail (exp_never: 9 of 9 runs gave no value, the first at typical)}}}

cleanupTests
