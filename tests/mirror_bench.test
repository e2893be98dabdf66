# ----------------------------------------------------------------------------
# mirror_bench.test    Mirror bench measurement on ideal stand-in mirrors
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set deck build/bench/primitives_tb_mirror.spice
set cells {mirror_nmos mirror_pmos mirror_nmos_short mirror_pmos_wide}
set standins [read_file tests/cases/mirror_standins.spice]

# The sized gains are 2, 1, 4, and 1 and 2 for the two wide outputs
proc mirror_case {run gain_n gain_p {gain_s 4} {gain_w 1} {gain_w2 2}} {
    global deck cells standins
    return [run_bench mirror_$run $deck $cells \
        ".param vdd=3.3 gain_n=$gain_n gain_p=$gain_p gain_s=$gain_s gain_w=$gain_w gain_w2=$gain_w2\n$standins"]
}

# The NMOS bench mirror is 1:2 and the PMOS one 1:1, as sized.
# Hand calculation: NMOS gain 2.02 is 1.01 times 2, so 1 % high; PMOS gain 0.99 is 1 % low.
test mirror-bench-1 {hand calculation, NMOS high and PMOS low} -body {
    lassign [mirror_case hand 2.02 0.99] code figures
    lrange [rounded $figures 4] 0 7
} -result {ratio_error_percent 1.0000 ratio_percent 1.0000 ratio_error_percent 1.0000 ratio_pmos_percent -1.0000}

test mirror-bench-2 {the other senses, NMOS low and PMOS high} -body {
    lassign [mirror_case senses 1.98 1.01] code figures
    lrange [rounded $figures 4] 0 7
} -result {ratio_error_percent 1.0000 ratio_percent -1.0000 ratio_error_percent 1.0000 ratio_pmos_percent 1.0000}

test mirror-bench-3 {just past the 1 % bound on NMOS, just inside on PMOS} -body {
    lassign [mirror_case bound 2.0202 1.0099] code figures
    lrange [rounded $figures 4] 0 7
} -result {ratio_error_percent 1.0100 ratio_percent 1.0100 ratio_error_percent 0.9900 ratio_pmos_percent 0.9900}

test mirror-bench-4 {unequal errors in the other order} -body {
    lassign [mirror_case order 1.9802 1.0101] code figures
    lrange [rounded $figures 4] 0 7
} -result {ratio_error_percent 0.9900 ratio_percent -0.9900 ratio_error_percent 1.0100 ratio_pmos_percent 1.0100}

test mirror-bench-5 {a dead output reads as a 100 % error} -body {
    lassign [mirror_case dead 0 1] code figures
    lrange [rounded $figures 2] 0 7
} -result {ratio_error_percent 100.00 ratio_percent -100.00 ratio_error_percent 0.00 ratio_pmos_percent 0.00}

# The short NMOS mirror is 1:4 and the wide PMOS one 1:1:2.
# Hand calculation: gain 3.96 is 1 % low of 4; gain 2.04 on OUT2 is 2 % high of 2.
test mirror-bench-9 {hand calculation on the short and wide mirrors} -body {
    lassign [mirror_case sizes 2 1 3.96 1 2.04] code figures
    lrange [rounded $figures 4] 8 end
} -result {ratio_error_percent 1.0000 ratio_error_percent 0.0000 ratio_error_percent 2.0000}

test mirror-bench-10 {unequal errors on the two wide outputs, one order} -body {
    lassign [mirror_case outputs 2 1 4 1.011 1.98] code figures
    lrange [rounded $figures 4] 10 end
} -result {ratio_error_percent 1.1000 ratio_error_percent 1.0000}

test mirror-bench-11 {unequal errors on the two wide outputs, other order} -body {
    lassign [mirror_case outputs_swapped 2 1 4 0.99 2.022] code figures
    lrange [rounded $figures 4] 10 end
} -result {ratio_error_percent 1.0000 ratio_error_percent 1.1000}

test mirror-bench-12 {the sized gains read as no error on every output} -body {
    lassign [mirror_case sized 2 1] code figures
    rounded $figures 4
} -result {ratio_error_percent 0.0000 ratio_percent 0.0000 ratio_error_percent 0.0000 ratio_pmos_percent 0.0000 ratio_error_percent 0.0000 ratio_error_percent 0.0000 ratio_error_percent 0.0000}

test mirror-bench-13 {every figure that a row reads from the bench is printed} -body {
    lassign [mirror_case rows 2 1] code figures
    unprinted signoff/primitives.toml mirror $figures
} -result {}

test mirror-bench-6 {a missing cell prints no figure} -body {
    lassign [run_bench mirror_missing $deck $cells \
        ".param vdd=3.3 gain_n=2 gain_p=1\n[regsub {\.subckt mirror_pmos.*} $standins {}]"] code figures output
    list $figures [regexp {unknown subckt} $output]
} -result {{} 1}

test mirror-bench-7 {a cell with the wrong ports prints no figure} -body {
    set garbled [regsub {mirror_pmos IN OUT S WELL SUB} $standins {mirror_pmos IN OUT S WELL}]
    lassign [run_bench mirror_garbled $deck $cells \
        ".param vdd=3.3 gain_n=2 gain_p=1\n$garbled"] code figures output
    list $figures [regexp {Error} $output]
} -result {{} 1}

test mirror-bench-8 {a missing deck fails} -body {
    run_bench mirror_nodeck build/bench/nosuch.spice $cells ""
} -returnCodes error -match glob -result "*no such file*"

cleanupTests
