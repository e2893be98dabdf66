# ----------------------------------------------------------------------------
# agc.test    Amplitude-control figures on synthetic transients
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here cases synthetic_wave.tcl]

set script [file join $root blocks quadrature_oscillator agc.tcl]
set folder [file join $root build tests agc]
file mkdir $folder

# Bounds of the study bench
set hunting_bound   2.0
set headroom_bound  0.1
set ripple_bound    1.0
set gmax            1e-3

# Runs agc.tcl on PATH; returns {exit-code figures stderr}
proc measure {path args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args $path 2>@1} output]
    set figures {}
    set messages {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne "child process exited abnormally"} {
            lappend messages $line
        }
    }
    return [list $code $figures [join $messages \n]]
}

proc synthetic {name options args} {
    global folder
    return [measure [synthetic_wave [file join $folder $name.txt] {*}$options] {*}$args]
}

proc figure {figures name digits} {
    if {![dict exists $figures $name]} {
        return none
    }
    return [format %.${digits}f [dict get $figures $name]]
}

# The figure within a tolerance of a hand value, or the figure itself
proc near {figures name value tolerance} {
    if {![dict exists $figures $name]} {
        return none
    }
    set measured [dict get $figures $name]
    return [expr {abs($measured - $value) <= $tolerance ? "near" : $measured}]
}

# Judgement against the bounds, or the word none for a missing figure
proc judged {figures name bound sense} {
    if {![dict exists $figures $name]} {
        return none
    }
    set value [dict get $figures $name]
    if {$sense eq "max"} {
        return [expr {$value <= $bound ? "inside" : "past"}]
    }
    return [expr {$value >= $bound ? "inside" : "past"}]
}

# Two synthetic runs joined in time, the second shifted by whole periods
proc joined {name first second} {
    global folder
    set early [synthetic_wave [file join $folder ${name}_early.txt] {*}$first]
    set late [synthetic_wave [file join $folder ${name}_late.txt] {*}$second]
    set shift [dict get $first -stop]
    set handle [open $early]
    set text [read $handle]
    close $handle
    set handle [open $late]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 3} {
            lassign $line time v01 v02
            append text [format " %.12e  %s  %s \n" [expr {$time + $shift}] $v01 $v02]
        }
    }
    close $handle
    set path [file join $folder $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Control file: time, detected peak and conductance in mS, every 5 ns; the
# conductance is a Tcl expression of t
proc control_file {name stop conductance} {
    global folder
    set path [file join $folder $name.txt]
    set handle [open $path w]
    for {set step 0} {$step * 5e-9 <= $stop + 1e-12} {incr step} {
        set t [expr {$step * 5e-9}]
        puts $handle [format " %.12e  %.6e  %.9e " $t 0.625 [expr $conductance]]
    }
    close $handle
    return $path
}

proc write_text {name text} {
    global folder
    set path [file join $folder $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set flat [synthetic_wave [file join $folder flat.txt] -stop 40e-6]

# ============================================================================
# Hunting, from the start-up budget to the end of the window
# ============================================================================

# The envelope sits 5 % above its final 1 Vpp from 10 to 15 us
test agc-1 {hand calculation: a 5 % plateau after the budget reads 5 %} -body {
    lassign [synthetic plateau_5 {-stop 40e-6 -envelope {steps 0.5 5e-6 1.05 15e-6 1.0}} \
        -after 10e-6] code figures
    list $code [near $figures hunting_percent 5.0 0.02]
} -result {0 near}

test agc-2 {2.1 % above the final value is past the bound} -body {
    lassign [synthetic plateau_past {-stop 40e-6 -envelope {steps 0.5 5e-6 1.021 15e-6 1.0}} \
        -after 10e-6] code figures
    judged $figures hunting_percent $hunting_bound max
} -result past

test agc-3 {1.9 % above the final value is inside the bound} -body {
    lassign [synthetic plateau_inside {-stop 40e-6 -envelope {steps 0.5 5e-6 1.019 15e-6 1.0}} \
        -after 10e-6] code figures
    judged $figures hunting_percent $hunting_bound max
} -result inside

test agc-4 {a dip 2.1 % below the final value is past the bound} -body {
    lassign [synthetic dip_past {-stop 40e-6 -envelope {steps 0.5 5e-6 0.979 15e-6 1.0}} \
        -after 10e-6] code figures
    list [near $figures hunting_percent 2.1 0.02] [judged $figures hunting_percent $hunting_bound max]
} -result {near past}

test agc-5 {the worse output counts, V02 hunting more} -body {
    lassign [synthetic worse_second {-stop 40e-6 -envelope {steps 0.5 5e-6 1.03 15e-6 1.0}
        -envelope2 {steps 0.5 5e-6 1.04 15e-6 1.0}} -after 10e-6] code figures
    near $figures hunting_percent 4.0 0.02
} -result near

test agc-6 {the worse output counts, V01 hunting more} -body {
    lassign [synthetic worse_first {-stop 40e-6 -envelope {steps 0.5 5e-6 1.04 15e-6 1.0}
        -envelope2 {steps 0.5 5e-6 1.03 15e-6 1.0}} -after 10e-6] code figures
    near $figures hunting_percent 4.0 0.02
} -result near

# A 20 % overshoot from 5 to 9 us is start-up, not hunting, for a budget
# of 10 us, and counts for a budget of 8 us
test agc-7 {an overshoot before the budget does not count} -body {
    lassign [synthetic overshoot {-stop 40e-6 -envelope {steps 0.5 3e-6 1.2 9e-6 1.0}} \
        -after 10e-6] code figures
    lassign [measure [file join $folder overshoot.txt] -after 8e-6] code_early figures_early
    list [figure $figures hunting_percent 2] [near $figures_early hunting_percent 20.0 0.05]
} -result {0.00 near}

test agc-8 {a budget after the window end gives no hunting figure} -body {
    lassign [measure $flat -after 45e-6] code figures message
    list $code [figure $figures hunting_percent 2] [string match "*no envelope sample*" $message]
} -result {1 none 1}

test agc-9 {a final amplitude of 0.49 Vpp gives no hunting figure} -body {
    lassign [synthetic small {-stop 40e-6 -a1 0.49 -a2 0.49} -after 10e-6] code figures message
    list $code [figure $figures hunting_percent 2] [string match "*under 0.5 Vpp*" $message]
} -result {1 none 1}

# ============================================================================
# Clip headroom, over the whole run
# ============================================================================

test agc-10 {hand calculation: 1 Vpp against a 1 V clip level leaves 0.5 V} -body {
    lassign [measure $flat -clip 1.0] code figures
    list $code [figure $figures headroom_v 3]
} -result {0 0.500}

test agc-11 {the greater output counts, V01 larger} -body {
    lassign [synthetic larger_first {-a1 1.2 -a2 1.0} -clip 1.0] code figures
    figure $figures headroom_v 3
} -result 0.400

test agc-12 {the greater output counts, V02 larger} -body {
    lassign [synthetic larger_second {-a1 1.0 -a2 1.2} -clip 1.0] code figures
    figure $figures headroom_v 3
} -result 0.400

test agc-13 {an offset output counts on its far side} -body {
    lassign [synthetic low_side {-offset1 -0.1} -clip 1.0] code figures
    figure $figures headroom_v 3
} -result 0.400

# Peaks of 0.91 and 0.89 V against the 1 V clip level
test agc-14 {0.09 V of headroom is past the bound} -body {
    lassign [synthetic clip_past {-a1 1.82} -clip 1.0] code figures
    list [figure $figures headroom_v 3] [judged $figures headroom_v $headroom_bound min]
} -result {0.090 past}

test agc-15 {0.11 V of headroom is inside the bound} -body {
    lassign [synthetic clip_inside {-a1 1.78} -clip 1.0] code figures
    list [figure $figures headroom_v 3] [judged $figures headroom_v $headroom_bound min]
} -result {0.110 inside}

test agc-16 {a start-up overshoot counts} -body {
    lassign [synthetic clip_overshoot {-stop 40e-6 -envelope {steps 0.5 3e-6 1.9 6e-6 1.0}} \
        -clip 1.0] code figures
    figure $figures headroom_v 3
} -result 0.050

test agc-17 {a garbled clip level fails} -body {
    lassign [measure $flat -clip 1.0V] code figures message
    list $code $figures [string match "*-clip '1.0V' is not a number*" $message]
} -result {1 {} 1}

test agc-18 {a clip level at mid-rail fails} -body {
    lassign [measure $flat -clip 0] code figures message
    list $code $figures [string match "*above mid-rail*" $message]
} -result {1 {} 1}

# ============================================================================
# Shunt conductance and G5, mean over the window
# ============================================================================

set r5 {-r5a 65741.1 -r5b 65741.1}

# G5 = 1 / (R5a + R5b + R5a R5b g) = 1 / (131482.2 + 864378.4) = 1.00416 uS
test agc-19 {hand calculation: 0.2 mS gives G5 of 1.00416 uS} -body {
    set control [control_file constant 40e-6 0.2]
    lassign [measure $flat -control $control {*}$r5] code figures
    list $code [figure $figures shunt_us 3] [figure $figures g5_us 5]
} -result {0 200.000 1.00416}

test agc-20 {ripple at twice the frequency averages out over whole periods} -body {
    set control [control_file ripple 40e-6 {0.2 + 0.1 * sin(4e6 * acos(-1) * $t)}]
    lassign [measure $flat -control $control {*}$r5] code figures
    figure $figures shunt_us 2
} -result 200.00

test agc-21 {only the window counts} -body {
    set control [control_file late 40e-6 {$t < 25e-6 ? 0.5 : 0.2}]
    lassign [measure $flat -control $control {*}$r5] code figures
    figure $figures shunt_us 2
} -result 200.00

test agc-22 {a mean of 0.999 mS is inside the control's range} -body {
    set control [control_file range_inside 40e-6 0.999]
    lassign [measure $flat -control $control {*}$r5] code figures
    set shunt [expr {1e-6 * [dict get $figures shunt_us]}]
    expr {$shunt > 0.0 && $shunt < $gmax ? "inside" : "past"}
} -result inside

test agc-23 {a mean of 1.001 mS is past the control's range} -body {
    set control [control_file range_past 40e-6 1.001]
    lassign [measure $flat -control $control {*}$r5] code figures
    set shunt [expr {1e-6 * [dict get $figures shunt_us]}]
    expr {$shunt > 0.0 && $shunt < $gmax ? "inside" : "past"}
} -result past

test agc-24 {a missing control file gives no shunt figure} -body {
    lassign [measure $flat -control [file join $folder nosuch.txt] {*}$r5] code figures message
    list $code [figure $figures shunt_us 2] [string match "*cannot read*" $message]
} -result {1 none 1}

test agc-25 {a garbled control line gives no shunt figure} -body {
    set control [write_text garbled_control " 0 0.6 0.2 \n 1e-6 0.6 0.2x \n"]
    lassign [measure $flat -control $control {*}$r5] code figures message
    list $code [figure $figures shunt_us 2] [string match "*line 2: '0.2x' is not a number*" $message]
} -result {1 none 1}

test agc-26 {a control record that ends before the window fails} -body {
    set control [control_file short 25e-6 0.2]
    lassign [measure $flat -control $control {*}$r5] code figures message
    list $code [figure $figures shunt_us 2] [string match "*does not cover the window*" $message]
} -result {1 none 1}

test agc-27 {a control file without the T-network fails} -body {
    set control [control_file no_network 40e-6 0.2]
    lassign [measure $flat -control $control] code figures message
    list $code $figures [string match "*-control needs -r5a and -r5b*" $message]
} -result {1 {} 1}

# ============================================================================
# Ripple's share of THD, live window against frozen window
# ============================================================================

# 2 % of third harmonic before the freeze at 25 us, 1 % after it
test agc-28 {hand calculation: 2 % live and 1 % frozen give a share of 1 %} -body {
    set path [joined share {-stop 25e-6 -harmonics1 {3 0.02} -harmonics2 {3 0.02}} \
        {-stop 15e-6 -harmonics1 {3 0.01} -harmonics2 {3 0.01}}]
    lassign [measure $path -freeze 25e-6] code figures
    list $code [figure $figures thd_frozen_percent 3] [figure $figures ripple_thd_percent 3]
} -result {0 1.000 1.000}

# A decay of 10 % over ten periods reads as 0.30 % of THD on a pure sine,
# and as 1.007 % with 1 % of third harmonic, unless the trend is removed
test agc-29 {a frozen run that decays reads its own harmonics} -body {
    set path [joined decaying {-stop 25e-6 -harmonics1 {3 0.01}} \
        {-stop 15e-6 -harmonics1 {3 0.01} -envelope {exp -95e-6}}]
    lassign [measure $path -freeze 25e-6] code figures
    list [figure $figures thd_frozen_percent 3] [near $figures ripple_thd_percent 0.0 0.0005]
} -result {1.000 near}

test agc-30 {a share of 1.01 % is past the bound} -body {
    set path [joined share_past {-stop 25e-6 -harmonics1 {3 0.0101}} {-stop 15e-6}]
    lassign [measure $path -freeze 25e-6] code figures
    list [figure $figures ripple_thd_percent 3] [judged $figures ripple_thd_percent $ripple_bound max]
} -result {1.010 past}

test agc-31 {a share of 0.99 % is inside the bound} -body {
    set path [joined share_inside {-stop 25e-6 -harmonics1 {3 0.0099}} {-stop 15e-6}]
    lassign [measure $path -freeze 25e-6] code figures
    list [figure $figures ripple_thd_percent 3] [judged $figures ripple_thd_percent $ripple_bound max]
} -result {0.990 inside}

test agc-32 {the worse output counts live, V01 worse} -body {
    set path [joined live_first {-stop 25e-6 -harmonics1 {3 0.02} -harmonics2 {3 0.01}} {-stop 15e-6}]
    lassign [measure $path -freeze 25e-6] code figures
    figure $figures ripple_thd_percent 3
} -result 2.000

test agc-33 {the worse output counts live, V02 worse} -body {
    set path [joined live_second {-stop 25e-6 -harmonics1 {3 0.01} -harmonics2 {3 0.02}} {-stop 15e-6}]
    lassign [measure $path -freeze 25e-6] code figures
    figure $figures ripple_thd_percent 3
} -result 2.000

test agc-34 {the worse output counts frozen, in both orders} -body {
    set first [joined frozen_first {-stop 25e-6 -harmonics1 {3 0.02}} \
        {-stop 15e-6 -harmonics1 {3 0.01} -harmonics2 {3 0.005}}]
    set second [joined frozen_second {-stop 25e-6 -harmonics1 {3 0.02}} \
        {-stop 15e-6 -harmonics1 {3 0.005} -harmonics2 {3 0.01}}]
    lassign [measure $first -freeze 25e-6] code figures_first
    lassign [measure $second -freeze 25e-6] code figures_second
    list [figure $figures_first thd_frozen_percent 3] [figure $figures_second thd_frozen_percent 3]
} -result {1.000 1.000}

test agc-35 {eight periods after the freeze give no ripple figure} -body {
    set path [joined too_short {-stop 25e-6 -harmonics1 {3 0.02}} {-stop 8.5e-6}]
    lassign [measure $path -freeze 25e-6] code figures message
    list $code [figure $figures ripple_thd_percent 3] [string match "*frozen: V01 has*" $message]
} -result {1 none 1}

test agc-36 {a freeze before ten live periods gives no figure} -body {
    lassign [measure $flat -freeze 5e-6] code figures message
    list $code $figures [string match "*whole periods, 10 needed*" $message]
} -result {1 {} 1}

# ============================================================================
# Inputs that cannot be measured
# ============================================================================

test agc-37 {a missing wave file fails with no figure} -body {
    lassign [measure [file join $folder nosuch.txt] -clip 1.0 -after 10e-6] code figures message
    list $code $figures [string match "*cannot read*" $message]
} -result {1 {} 1}

test agc-38 {a garbled wave file fails with no figure} -body {
    set path [write_text garbled_wave " 0 0.1 0.1 \n 1e-9 0.1 nan \n"]
    lassign [measure $path -clip 1.0 -after 10e-6] code figures message
    list $code $figures [string match "*'nan' is not a number*" $message]
} -result {1 {} 1}

test agc-39 {a missing option value fails} -body {
    set code [catch {exec [info nameofexecutable] $script $flat -after 2>@1} output]
    list $code [regexp { = } $output] [string match "*-after needs a value*" $output]
} -result {1 0 1}

cleanupTests
