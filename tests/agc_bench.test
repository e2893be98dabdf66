# ----------------------------------------------------------------------------
# agc_bench.test    Amplitude-control study bench at the chosen values
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set env(PDK) ihp-sg13g2

set block blocks/quadrature_oscillator
set deck build/bench/quadrature_oscillator_tb_agc.spice
source [file join $root $block sizes.tcl]

# Bounds of the study: start-up budgets of the typical and slow_hot RC
# products, hunting after the budget, clip headroom and the ripple's share
set budget_typical  35e-6
set budget_slow     50e-6
set hunting_bound   2.0
set headroom_bound  0.1
set ripple_bound    1.0

# Bench runs: parameters of the deck, the freeze time (or none) and the
# start-up budget. The 2.7 V supply leaves the least headroom.
set cases {
    typical {
        params  {vdd 2.7 cscale 1 tfreeze 48u stop 61u}
        freeze  48e-6
        budget  35e-6
    }
    slow_hot {
        params  {vdd 2.7 cscale 1.235 stop 65u}
        freeze  {}
        budget  50e-6
    }
    slow_hot_frozen {
        params  {vdd 2.7 cscale 1.235 tfreeze 50u stop 66u}
        freeze  50e-6
        budget  50e-6
    }
    small_kick {
        params  {vdd 2.7 cscale 1 stop 61u kick 0.001}
        freeze  {}
        budget  35e-6
    }
    limit_above {
        params  {vdd 3.3 cscale 1 stop 61u ilim_b 100u}
        freeze  {}
        budget  35e-6
    }
    limit_below {
        params  {vdd 3.3 cscale 1 stop 61u ilim_b 45u}
        freeze  {}
        budget  35e-6
    }
}

# The deck with its .param values replaced, on whichever .param line holds each
proc edited_deck {path params} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    foreach {name value} $params {
        set index [lsearch -regexp $lines "^\\.param (.* )?$name="]
        if {$index < 0} {
            error "no parameter $name in $path"
        }
        set line [lindex $lines $index]
        regsub "(^\\.param | )$name=\\S+" $line "\\1$name=$value" line
        set lines [lreplace $lines $index $index $line]
    }
    return [join $lines \n]
}

# Runs one case of the bench and measures it; returns {ngspice-code figures
# messages}, once for each case
proc run_case {name} {
    global root deck cases block runs
    if {[info exists runs($name)]} {
        return $runs($name)
    }
    set case [dict get $cases $name]
    set folder [file join $root build tests agc_bench $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.spice] w]
    puts -nonewline $handle [edited_deck [file join $root $deck] [dict get $case params]]
    close $handle
    set code [catch {exec sh -c {cd "$1" && exec ngspice -b deck.spice} sh $folder 2>@1} output]
    if {$code} {
        return [set runs($name) [list $code {} $output]]
    }

    set vdd [dict get [dict get $case params] vdd]
    set wave [file join $folder oscillation.txt]
    set stop [expr {[dict get $case freeze] eq "" ? {} : [list -stop [dict get $case freeze]]}]
    set freeze [expr {[dict get $case freeze] eq "" ? {} : [list -freeze [dict get $case freeze]]}]
    set figures {}
    set messages {}
    foreach command [list \
            [list [file join $root $block waveform.tcl] {*}$stop $wave] \
            [list [file join $root $block agc.tcl] -clip [expr {$vdd / 2.0 - 0.35}] \
                -after [dict get $case budget] {*}$freeze \
                -control [file join $folder control.txt] \
                -r5a [size network r5a] -r5b [size network r5b] $wave]] {
        catch {exec [info nameofexecutable] {*}$command 2>@1} output
        foreach line [split $output \n] {
            if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> figure value]} {
                dict set figures $figure $value
            } elseif {$line ne "child process exited abnormally"} {
                lappend messages $line
            }
        }
    }
    return [set runs($name) [list 0 $figures [join $messages \n]]]
}

# The figure against a bound, or the word none
proc judged {name figure bound sense} {
    lassign [run_case $name] code figures
    if {![dict exists $figures $figure]} {
        return none
    }
    set value [dict get $figures $figure]
    if {$sense eq "max"} {
        return [expr {$value < $bound ? "inside" : "past: $value"}]
    }
    return [expr {$value >= $bound ? "inside" : "past: $value"}]
}

# Project's eq. (23) with the bench's Cp and C of the size file
proc eq23_mhz {scale} {
    set c1 [expr {$scale * ([size network c1] + [size otra_model cp])}]
    set c4 [expr {$scale * ([size network c4] + [size otra_model cp])}]
    return [expr {1e-6 / (2.0 * acos(-1.0) * sqrt([size network r2] * [size network r3] * $c1 * $c4))}]
}

# ============================================================================
# Typical RC product at 2.7 V
# ============================================================================

test agc-bench-1 {typical: start-up under 35 us} -body {
    judged typical startup_us [expr {$budget_typical * 1e6}] max
} -result inside

test agc-bench-2 {typical: amplitude within 3 % of the set point} -body {
    lassign [run_case typical] code figures
    set ratio [expr {[dict get $figures amplitude_vpp] / [size operating set_point]}]
    expr {abs($ratio - 1.0) <= 0.03 ? "near" : $ratio}
} -result near

test agc-bench-3 {typical: quadrature error under 5 degrees} -body {
    judged typical phase_error_deg 5.0 max
} -result inside

test agc-bench-4 {typical: both outputs 0.1 V or more below the clip level} -body {
    judged typical headroom_v $headroom_bound min
} -result inside

test agc-bench-5 {typical: hunting under 2 % after the start-up budget} -body {
    judged typical hunting_percent $hunting_bound max
} -result inside

test agc-bench-6 {typical: the mean shunt lies inside the control's range} -body {
    lassign [run_case typical] code figures
    set shunt [expr {1e-6 * [dict get $figures shunt_us]}]
    expr {$shunt > 0.0 && $shunt < [size amplitude_control gmax] ? "inside" : $shunt}
} -result inside

test agc-bench-7 {typical: ripple's share of THD under 1 %, none without it} -body {
    lassign [run_case typical] code figures
    list [judged typical ripple_thd_percent $ripple_bound max] \
        [expr {[dict get $figures thd_frozen_percent] < 0.01 ? "clean" : [dict get $figures thd_frozen_percent]}]
} -result {inside clean}

test agc-bench-8 {typical: frequency within 1 % of the project's eq. (23)} -body {
    lassign [run_case typical] code figures
    set ratio [expr {[dict get $figures frequency_mhz] / [eq23_mhz 1.0]}]
    expr {abs($ratio - 1.0) <= 0.01 ? "near" : $ratio}
} -result near

# ============================================================================
# Slow_hot RC product at 2.7 V
# ============================================================================

test agc-bench-9 {slow_hot RC: start-up under 50 us} -body {
    judged slow_hot startup_us [expr {$budget_slow * 1e6}] max
} -result inside

test agc-bench-10 {slow_hot RC: hunting under 2 % and no clipping} -body {
    list [judged slow_hot hunting_percent $hunting_bound max] \
        [judged slow_hot headroom_v $headroom_bound min]
} -result {inside inside}

test agc-bench-11 {slow_hot RC: frequency within 1 % of the project's eq. (23)} -body {
    lassign [run_case slow_hot] code figures
    set ratio [expr {[dict get $figures frequency_mhz] / [eq23_mhz 1.235]}]
    expr {abs($ratio - 1.0) <= 0.01 ? "near" : $ratio}
} -result near

# The window after the freeze of a case: its frequency without the
# control's ripple
proc frozen_mhz {name} {
    global root block
    set wave [file join $root build tests agc_bench $name oscillation.txt]
    # The frozen run decays, so the measure prints no start-up time and exits 1
    catch {exec [info nameofexecutable] [file join $root $block waveform.tcl] $wave 2>@1} output
    if {![regexp -line {^frequency_mhz = (\S+)$} $output -> value]} {
        error "no frequency in the frozen window of $name: $output"
    }
    return $value
}

test agc-bench-21 {slow_hot RC: ripple's share of THD under 1 %} -body {
    judged slow_hot_frozen ripple_thd_percent $ripple_bound max
} -result inside

test agc-bench-22 {control frozen: frequency within 1 % of eq. (23) at both RC products} -body {
    set result {}
    foreach {name scale} {typical 1.0 slow_hot_frozen 1.235} {
        run_case $name
        set ratio [expr {[frozen_mhz $name] / [eq23_mhz $scale]}]
        lappend result [expr {abs($ratio - 1.0) <= 0.01 ? "near" : $ratio}]
    }
    set result
} -result {near near}

# ============================================================================
# Patched size files
# ============================================================================

# Copies the block, the Makefile and the size check, lets EDIT change the
# size file (the path is appended), and builds the deck there; returns
# {code output deck}
proc build_copy {run edit} {
    global root block deck
    set folder [file join $root build tests agc_bench $run tree]
    file delete -force $folder
    file mkdir [file join $folder blocks]
    file copy [file join $root Makefile] $folder
    file copy [file join $root $block] [file join $folder blocks]
    file copy [file join $root blocks check_sizes.tcl] [file join $folder blocks]
    {*}$edit [file join $folder $block sizes.tcl]
    set code [catch {exec make -C $folder $deck 2>@1} output]
    return [list $code $output [file join $folder $deck]]
}

proc replace_matching {pattern to path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regsub $pattern $text $to text]} {
        error "no match for '$pattern' in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test agc-bench-12 {a missing size file fails the netlist} -body {
    lassign [build_copy missing {file delete}] code output copy
    list $code [string match "*sizes.tcl is missing*" $output] [file exists $copy]
} -result {1 1 0}

test agc-bench-13 {a garbled gain fails the netlist} -body {
    lassign [build_copy garbled_gain {replace_matching {(\n    kp +)[^\n]+} {\12m0}}] code output copy
    list $code [string match "*sizes: blocks/quadrature_oscillator/sizes.tcl, block amplitude_control, key kp: '2m0' is not a number above zero*" $output] [file exists $copy]
} -result {1 1 0}

test agc-bench-14 {a missing gmax fails the netlist} -body {
    lassign [build_copy missing_gmax {replace_matching {\n    gmax +[^\n]+} {}}] code output copy
    list $code [string match "*block amplitude_control in blocks/quadrature_oscillator/sizes.tcl has no key gmax*" $output] [file exists $copy]
} -result {1 1 0}

test agc-bench-15 {a ripple pole of 159 kHz fails the netlist} -body {
    lassign [build_copy ripple_past {replace_matching {(\n    ripple +)[^\n]+} {\1159000}}] code output copy
    list $code [string match "*attribute ripple: ripple_under_160kHz*" $output] [file exists $copy]
} -result {1 1 0}

test agc-bench-16 {a ripple pole of 160 kHz builds} -body {
    lassign [build_copy ripple_inside {replace_matching {(\n    ripple +)[^\n]+} {\1160000}}] code output copy
    set handle [open $copy]
    set text [read $handle]
    close $handle
    list $code [regexp {ripple=160000(\.0)? } $text]
} -result {0 1}

test agc-bench-17 {a missing OTRA figure fails the netlist} -body {
    lassign [build_copy missing_p2 {replace_matching {\n    p2 +[^\n]+} {}}] code output copy
    list $code [string match "*block otra_model in blocks/quadrature_oscillator/sizes.tcl has no key p2*" $output] [file exists $copy]
} -result {1 1 0}

# ============================================================================
# Start from 1 mV, and OTRA B's output current limited
# ============================================================================

test agc-bench-18 {from a 1 mV disturbance: start-up under 35 us, amplitude held} -body {
    lassign [run_case small_kick] code figures
    list [judged small_kick startup_us [expr {$budget_typical * 1e6}] max] \
        [expr {abs([dict get $figures amplitude_vpp] / [size operating set_point] - 1) < 0.03}]
} -result {inside 1}

# B peaks near 79 uA in the start-up overshoot, so a 100 uA limit must not act
test agc-bench-19 {B limited to 100 uA runs as unlimited} -body {
    lassign [run_case typical] code unlimited
    lassign [run_case limit_above] code limited
    list [expr {abs([dict get $limited frequency_mhz] / [dict get $unlimited frequency_mhz] - 1) < 1e-3}] \
        [expr {abs([dict get $limited amplitude_vpp] / [size operating set_point] - 1) < 0.03}]
} -result {1 1}

# Under its steady peak (about 62 uA) the limit takes over: the loop locks
# at a larger amplitude, out of the control's reach, below eq. (23)
test agc-bench-20 {B limited to 45 uA leaves eq. (23) and distorts} -body {
    lassign [run_case limit_below] code figures
    list [expr {[dict get $figures frequency_mhz] < 0.95 * [eq23_mhz 1]}] \
        [expr {[dict get $figures thd_percent] > 3}]
} -result {1 1}

cleanupTests
