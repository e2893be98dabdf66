# ----------------------------------------------------------------------------
# otra_bench.test    OTRA bench measurements on a behavioural stand-in
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set cells {otra bias}
source [file join $::tests_root blocks quadrature_oscillator sizes.tcl]
set standins [read_file tests/cases/otra_standins.spice]

# Stand-in figures that each case starts from: R0 10 MOhm, Cp 0.8 pF,
# no second pole to speak of, 100 Ohm inputs, no offset, equal current
# gains of both inputs, a 2 Vpp clip,
# 110 uA of its own plus the 10 uA bias branch, and a bias generator that
# draws 50 uA of its own
set nominal {
    vdd        3.3
    r0         10e6
    cp         0.8e-12
    p2         1e12
    rin_plus   100
    rin_minus  100
    ios        0
    gain_plus  1
    lag_plus   1e-15
    swing      2.0
    isupply    110e-6
    ibias      10e-6
    ibias_own  50e-6
}

# The stand-ins' .param line: the nominal figures with CHANGES over them
proc param_line {changes} {
    set line .param
    dict for {name value} [dict merge $::nominal $changes] {
        append line " $name=$value"
    }
    return $line
}

proc otra_case {bench run changes {standins ""}} {
    global cells
    if {$standins eq ""} {
        set standins $::standins
    }
    return [run_bench otra_${bench}_$run build/bench/otra_tb_$bench.spice $cells "[param_line $changes]\n$standins"]
}

# The values printed under each name, in order, with the given decimals
proc figures_of {figures names digits} {
    set result {}
    foreach name $names {
        foreach {printed value} $figures {
            if {$printed eq $name} {
                lappend result $name [format %.${digits}f $value]
            }
        }
    }
    return $result
}

proc names_of {figures} {
    set names {}
    foreach {name value} $figures {
        lappend names $name
    }
    return $names
}

# Stand-ins that fail in one way each
set dead [regsub {\nBout[^\n]*} $standins {}]
set swapped [string map {"Glag     REF          gain" "Glag     gain         REF"
    "Fminus   gain         REF" "Fminus   REF          gain"} $standins]
set garbled [regsub {\.subckt otra INP INN OUT REF IBIAS VDD VSS} $standins {.subckt otra INP INN OUT REF VDD VSS}]
set missing [regsub {\.subckt otra .*?\.ends\n} $standins {}]

# ============================================================================
# Transfer
# ============================================================================

# Hand calculation: R0 is 10 MOhm; the supply is the stand-in's 110 uA
# plus the 10 uA that the bias generator sinks from IBIAS, and the bias
# generator's own 50 uA is not seen. The servo's loop gain of 1e4 leaves
# 1e-4 of the offset unheld, so +0.3 uA reads 0.29997 uA.
test otra-transfer-1 {hand calculation, positive offset} -body {
    lassign [otra_case transfer hand {ios 0.3e-6}] code figures
    concat [figures_of $figures transresistance_mohm 2] [figures_of $figures supply_current_ua 1] \
        [figures_of $figures offset_current_ua 3]
} -result {transresistance_mohm 10.00 supply_current_ua 120.0 offset_current_ua 0.300}

test otra-transfer-2 {a negative offset reads negative} -body {
    lassign [otra_case transfer negative {ios -0.3e-6}] code figures
    figures_of $figures offset_current_ua 3
} -result {offset_current_ua -0.300}

test otra-transfer-3 {R0 just past the 1 MOhm bound} -body {
    lassign [otra_case transfer r0_past {r0 0.99e6}] code figures
    figures_of $figures transresistance_mohm 3
} -result {transresistance_mohm 0.990}

test otra-transfer-4 {R0 just inside the 1 MOhm bound} -body {
    lassign [otra_case transfer r0_inside {r0 1.01e6}] code figures
    figures_of $figures transresistance_mohm 3
} -result {transresistance_mohm 1.010}

test otra-transfer-5 {supply just past the 160 uA bound} -body {
    lassign [otra_case transfer supply_past {isupply 151e-6}] code figures
    figures_of $figures supply_current_ua 2
} -result {supply_current_ua 161.00}

test otra-transfer-6 {supply just inside the 160 uA bound} -body {
    lassign [otra_case transfer supply_inside {isupply 149e-6}] code figures
    figures_of $figures supply_current_ua 2
} -result {supply_current_ua 159.00}

test otra-transfer-7 {the bias generator's own current stays out, its branch current stays in} -body {
    lassign [otra_case transfer bias_current {ibias 20e-6 ibias_own 1e-3}] code figures
    figures_of $figures supply_current_ua 2
} -result {supply_current_ua 130.00}

test otra-transfer-8 {offsets just past and just inside the 0.5 uA bound} -body {
    lassign [otra_case transfer offset_past {ios 0.505e-6}] code past
    lassign [otra_case transfer offset_inside {ios -0.495e-6}] code inside
    concat [figures_of $past offset_current_ua 3] [figures_of $inside offset_current_ua 3]
} -result {offset_current_ua 0.505 offset_current_ua -0.495}

test otra-transfer-9 {inputs of the wrong sense give a negative R0 and no offset} -body {
    lassign [otra_case transfer swapped {ios 0.3e-6} $swapped] code figures
    list [names_of $figures] [figures_of $figures transresistance_mohm 2]
} -result {{transresistance_mohm supply_current_ua} {transresistance_mohm -10.00}}

test otra-transfer-10 {a dead output gives an R0 of zero and no offset} -body {
    lassign [otra_case transfer dead {ios 0.3e-6} $dead] code figures
    list [names_of $figures] [figures_of $figures transresistance_mohm 2]
} -result {{transresistance_mohm supply_current_ua} {transresistance_mohm 0.00}}

test otra-transfer-11 {a missing cell prints no figure} -body {
    lassign [otra_case transfer missing {} $missing] code figures output
    list $figures [regexp {unknown subckt} $output]
} -result {{} 1}

test otra-transfer-12 {a cell with the wrong ports prints no figure} -body {
    lassign [otra_case transfer garbled {} $garbled] code figures output
    list $figures [regexp {Error} $output]
} -result {{} 1}

test otra-transfer-13 {a missing deck fails} -body {
    run_bench otra_nodeck build/bench/nosuch.spice $cells ""
} -returnCodes error -match glob -result "*no such file*"

# ============================================================================
# Impedance
# ============================================================================

# Hand calculation: with an ideal output and a far second pole, 1/Rm is
# 0.1 uS + j w 0.8 pF, so Cp reads 800 fF and each input its 100 Ohm
test otra-impedance-1 {hand calculation, single pole} -body {
    lassign [otra_case impedance hand {}] code figures
    figures_of $figures {input_ohm cp_ff cp_plus_ff plus_lag_deg} 1
} -result {input_ohm 100.0 input_ohm 100.0 cp_ff 800.0 cp_plus_ff 800.0 plus_lag_deg 0.0}

# The stand-in's inputs are resistive, so the real parts equal the
# magnitudes, in the order INP, INN
test otra-impedance-12 {real parts of unequal input impedances} -body {
    lassign [otra_case impedance input_real {rin_plus 150 rin_minus 120}] code figures
    figures_of $figures input_real_ohm 1
} -result {input_real_ohm 150.0 input_real_ohm 120.0}

# Hand calculation: INP's current counts 0.98 times, so its own Cp is
# 800 / 0.98 = 816.3 fF and INN's, which cp_ff reads, stays 800 fF
test otra-impedance-9 {unequal input gains are told apart} -body {
    lassign [otra_case impedance input_gain {gain_plus 0.98}] code figures
    figures_of $figures {cp_ff cp_plus_ff} 1
} -result {cp_ff 800.0 cp_plus_ff 816.3}

# Hand calculation: a plus-path time constant of tan(2 deg) / (2 pi 1 MHz)
# = 5.5575 ns lags the plus transresistance by 2.00 deg at 1 MHz
test otra-impedance-10 {a lag in the plus path reads as a positive plus_lag_deg} -body {
    lassign [otra_case impedance plus_lag {lag_plus 5.5575e-9}] code figures
    figures_of $figures {cp_ff plus_lag_deg} 2
} -result {cp_ff 800.00 plus_lag_deg 2.00}

# Hand calculation with a 16 MHz second pole, w = 2 pi 1 MHz:
# Re(1/Rm) = G0 - w^2 Cp / p2 = 0.1 - 0.3142 = -0.2142 uS;
# Im(1/Rm) = w (Cp + G0 / p2) = 5.0265 + 0.0063 = 5.0328 uS, Cp 801.0 fF.
# At the bench's f0, which follows the oscillator's size file, the same
# two formulas give the f0 figures
proc f0_figures {} {
    set f0 [expr {1.0 / (2 * acos(-1) * sqrt([size network r2] * [size network r3]) \
        * sqrt(([size network c1] + [size damping cp]) * ([size network c4] + [size damping cp])))}]
    set omega [expr {2 * acos(-1) * $f0}]
    set p2 [expr {2 * acos(-1) * 16e6}]
    return [list [format %.3f [expr {(0.1e-6 - $omega**2 * 0.8e-12 / $p2) * 1e6}]] \
        [format %.3f [expr {$omega * (0.8e-12 + 0.1e-6 / $p2) * 1e6}]]]
}

test otra-impedance-2 {hand calculation, two poles} -body {
    lassign [otra_case impedance poles {p2 16e6}] code figures
    set f0 [figures_of $figures {rm_conductance_f0_us rm_susceptance_f0_us} 3]
    list [concat [figures_of $figures cp_ff 1] [figures_of $figures {rm_conductance_us rm_susceptance_us} 4] \
        [figures_of $figures p2_mhz 2]] [expr {[list [lindex $f0 1] [lindex $f0 3]] eq [f0_figures]}]
} -result {{cp_ff 801.0 rm_conductance_us -0.2142 rm_susceptance_us 5.0328 p2_mhz 16.00} 1}

# The stand-in's second pole does not follow its load, so load B, with
# C4 added, reads the same figures as load A
test otra-impedance-11 {load B figures, hand calculation as for load A} -body {
    lassign [otra_case impedance poles_b {p2 16e6}] code figures
    set f0 [figures_of $figures {rm_conductance_f0_b_us rm_susceptance_f0_b_us} 3]
    list [figures_of $figures p2_b_mhz 2] [expr {[list [lindex $f0 1] [lindex $f0 3]] eq [f0_figures]}]
} -result {{p2_b_mhz 16.00} 1}

test otra-impedance-3 {unequal inputs, INP just past the 200 Ohm bound} -body {
    lassign [otra_case impedance inputs {rin_plus 201 rin_minus 199}] code figures
    figures_of $figures input_ohm 1
} -result {input_ohm 201.0 input_ohm 199.0}

test otra-impedance-4 {unequal inputs in the other order} -body {
    lassign [otra_case impedance inputs_swapped {rin_plus 199 rin_minus 201}] code figures
    figures_of $figures input_ohm 1
} -result {input_ohm 199.0 input_ohm 201.0}

test otra-impedance-5 {Cp just past and just inside the 700 fF bound} -body {
    lassign [otra_case impedance cp_low_past {cp 699e-15}] code past
    lassign [otra_case impedance cp_low_inside {cp 701e-15}] code inside
    concat [figures_of $past cp_ff 1] [figures_of $inside cp_ff 1]
} -result {cp_ff 699.0 cp_ff 701.0}

test otra-impedance-6 {Cp just inside and just past the 1500 fF bound} -body {
    lassign [otra_case impedance cp_high_inside {cp 1499e-15}] code inside
    lassign [otra_case impedance cp_high_past {cp 1501e-15}] code past
    concat [figures_of $inside cp_ff 1] [figures_of $past cp_ff 1]
} -result {cp_ff 1499.0 cp_ff 1501.0}

# With no output the two analyses solve the passive R3 and load alone:
# cp_ff reads negative, which fails the 700 fF bound, p2 is not printed,
# and the plus path's division by zero is an ngspice error that voids the run
test otra-impedance-7 {a dead output reads a negative cp_ff and fails in ngspice} -body {
    lassign [otra_case impedance dead {} $dead] code figures output
    list [expr {[dict get $figures cp_ff] < 0}] [expr {"p2_mhz" in [names_of $figures]}] \
        [regexp {Error} $output]
} -result {1 0 1}

test otra-impedance-8 {a cell with the wrong ports prints no figure} -body {
    lassign [otra_case impedance garbled {} $garbled] code figures output
    list $figures [regexp {Error} $output]
} -result {{} 1}

# ============================================================================
# Swing
# ============================================================================

# Hand calculation: a hard clip at 1.0 Vpp about REF flattens both peaks
# alike. A drive 2 % past the clip is the first to fail the 2 % bound, so
# the largest pass reads the clip, or a bisection step under it, and its
# THD is that of a clip of under 2 %, well under 1 %
test otra-swing-1 {hand calculation, a 1.0 Vpp clip} -body {
    lassign [otra_case swing hand {vdd 2.7 swing 1.0}] code figures
    set vpp [dict get $figures output_vpp]
    list [expr {$vpp > 0.99 && $vpp <= 1.0 + 1e-6}] [expr {[dict get $figures output_thd_percent] < 1.0}]
} -result {1 1}

test otra-swing-2 {a clip just under the 1.2 Vpp bound reads under it} -body {
    lassign [otra_case swing past {vdd 2.7 swing 1.19}] code figures
    set vpp [dict get $figures output_vpp]
    expr {$vpp > 1.18 && $vpp <= 1.19 + 1e-6}
} -result 1

test otra-swing-3 {a clip just over the 1.2 Vpp bound reads over it} -body {
    lassign [otra_case swing inside {vdd 2.7 swing 1.21}] code figures
    set vpp [dict get $figures output_vpp]
    expr {$vpp > 1.2 && $vpp <= 1.21 + 1e-6}
} -result 1

test otra-swing-4 {a swing under the first coarse step prints nothing} -body {
    lassign [otra_case swing small {vdd 2.7 swing 0.2}] code figures
    set figures
} -result {}

test otra-swing-5 {a dead output prints nothing} -body {
    lassign [otra_case swing dead {vdd 2.7} $dead] code figures
    set figures
} -result {}

test otra-swing-6 {a cell with the wrong ports prints no figure} -body {
    lassign [otra_case swing garbled {vdd 2.7} $garbled] code figures output
    list $figures [regexp {Error} $output]
} -result {{} 1}

test otra-rows-1 {every figure that a row reads from each bench is printed} -body {
    set missing {}
    foreach {bench changes} {transfer {ios 0.3e-6} impedance {} swing {vdd 2.7 swing 1.0}} {
        lassign [otra_case $bench rows $changes] code figures
        lappend missing $bench [unprinted signoff/otra.toml $bench $figures]
    }
    set missing
} -result {transfer {} impedance {} swing {}}

# ============================================================================
# Cp from a current step
# ============================================================================

proc step_case {run changes {extra ""}} {
    global cells standins
    return [run_bench otra_step_$run tests/cases/otra_cp_step.spice $cells "[param_line $changes]\n$standins\n$extra"]
}

# Hand calculation: 1 uA into 2 pF + 0.8 pF ramps OUT at 0.357 V/us. The
# extrapolation takes out the bend through G0 (time constant 28 us), so
# the step reads Cp = 800 fF, within 1 % for the series resistor's share.
test otra-step-1 {hand calculation on the stand-in} -body {
    lassign [step_case hand {}] code figures
    expr {abs([dict get $figures cp_step_ff] / 800.0 - 1) < 0.01}
} -result 1

# At R0 = 1 MOhm, Cp = 1.5 pF and a 16 MHz second pole the ramp bends over
# 3.5 us, and the impedance bench reads Cp + G0 / p2 = 1500 + 10 fF. The
# two must still agree within 1 %.
test otra-step-2 {the step and the impedance bench agree on the stand-in} -body {
    set changes {r0 1e6 cp 1.5e-12 p2 16e6}
    lassign [step_case agree $changes] code step
    lassign [otra_case impedance agree $changes] code impedance
    set ratio [expr {[dict get $step cp_step_ff] / [dict get $impedance cp_ff]}]
    list [format %.0f [dict get $impedance cp_ff]] [expr {abs($ratio - 1) < 0.01}]
} -result {1510 1}

test otra-step-3 {a Cp twice as large is seen as such} -body {
    lassign [step_case double {cp 1.6e-12}] code figures
    expr {abs([dict get $figures cp_step_ff] / 1600.0 - 1) < 0.01}
} -result 1

# The real OTRA at the typical corner with the kit models and the ideal
# bias stand-in. Its netlist must be built first (make build/netlist/otra.spice).
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice]
set kit_lines [join [list \
    ".lib $kit/models/cornerMOSlv.lib mos_tt" \
    ".lib $kit/models/cornerMOShv.lib mos_tt" \
    ".lib $kit/models/cornerRES.lib res_typ" \
    ".lib $kit/models/cornerCAP.lib cap_typ" \
    ".lib $kit/models/cornerHBT.lib hbt_typ" \
    ".lib $kit/models/cornerDIO.lib dio_tt" \
    ".temp 27" \
    ".param vdd=3.3 ibias=5e-6 ibias_own=0" \
    ".include [file join $::tests_root build netlist otra.spice]" \
    [string range $standins [string first ".subckt bias" $standins] end] \
    ".control" \
    "pre_osdi $kit/osdi/psp103.osdi" \
    "pre_osdi $kit/osdi/psp103_nqs.osdi" \
    "pre_osdi $kit/osdi/r3_cmc.osdi" \
    "pre_osdi $kit/osdi/mosvar.osdi" \
    ".endc"] \n]

# Both real runs are made once, by the first test that needs them
proc real_cp {} {
    global cells kit_lines real
    if {![file exists [file join $::tests_root build netlist otra.spice]]} {
        error "build/netlist/otra.spice is missing: make build/netlist/otra.spice"
    }
    if {![info exists real]} {
        lassign [run_bench otra_step_real tests/cases/otra_cp_step.spice $cells $kit_lines] code step
        lassign [run_bench otra_impedance_real build/bench/otra_tb_impedance.spice $cells $kit_lines] code impedance
        set real [dict create step [dict get $step cp_step_ff] impedance [dict get $impedance cp_ff]]
        puts "real OTRA at typical: [dict get $real step] fF from the step,\
            cp_ff [dict get $real impedance] fF"
    }
    return $real
}

# The step drives INN alone, as cp_ff reads INN's own transresistance
test otra-step-4 {the step and cp_ff agree within 10 % on the real OTRA} -body {
    set real [real_cp]
    expr {abs([dict get $real step] / [dict get $real impedance] - 1) < 0.1}
} -result 1

cleanupTests
