# ----------------------------------------------------------------------------
# rows.test    Figures that the sign-off rows read from each bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Read from signoff/primitives.toml and the limits file it includes: the
# mirror rows read ratio_error_percent (limits), ratio_percent and
# ratio_pmos_percent (own rows)
test rows-1 {the mirror bench's figures, the included file's among them} -body {
    row_figures signoff/primitives.toml mirror
} -result {ratio_error_percent ratio_percent ratio_pmos_percent}

test rows-2 {one figure of one bench} -body {
    row_figures signoff/otra.toml swing
} -result {output_vpp}

test rows-3 {a misspelt printed figure is reported} -body {
    unprinted signoff/primitives.toml mirror {ratio_error_percent 0.1 ratio_percnt 0.1 ratio_pmos_percent 0.2}
} -result {ratio_percent}

test rows-4 {two missing figures are both reported} -body {
    unprinted signoff/primitives.toml mirror {ratio_percent 0.1}
} -result {ratio_error_percent ratio_pmos_percent}

test rows-5 {every figure printed reports nothing} -body {
    unprinted signoff/primitives.toml mirror {ratio_pmos_percent 0 ratio_error_percent 0 ratio_percent 0}
} -result {}

test rows-6 {a bench that no row reads fails} -body {
    row_figures signoff/primitives.toml mirrors
} -returnCodes error -result {signoff/primitives.toml: no row reads a figure of bench mirrors}

test rows-7 {a figure line without quotes fails} -body {
    row_figures tests/cases/rows/garbled.toml mirror
} -returnCodes error -result {tests/cases/rows/garbled.toml: figure line not understood: figure = mirror.ratio_error_percent}

test rows-8 {a missing configuration fails} -body {
    row_figures signoff/nosuch.toml mirror
} -returnCodes error -match glob -result {*no such file*}

test rows-9 {a missing included file fails} -body {
    row_figures tests/cases/rows/lost_include.toml mirror
} -returnCodes error -match glob -result {*nosuch.limits.toml*no such file*}

cleanupTests
