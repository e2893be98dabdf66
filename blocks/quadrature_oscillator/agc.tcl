# ----------------------------------------------------------------------------
# agc.tcl    Amplitude-control figures of the study bench
# ----------------------------------------------------------------------------

# Reads the two-output file of waveform.tcl and, with -control, the control
# file (time, detected peak in volt, shunt conductance in mS). The window is
# that of waveform.tcl: the last N whole periods of V01, ending before -freeze
# when it is given. A figure that cannot be measured is not printed, the
# reason goes to stderr and the exit code is 1.

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval agc {
    variable failed 0
}

proc agc::fail {message} {
    variable failed
    puts stderr "agc: $message"
    set failed 1
}

# ============================================================================
# Reading
# ============================================================================

# Control file: time, detected peak, conductance in mS
proc agc::read_control {path} {
    set times {}
    set conductances {}
    foreach row [waveform::read_columns $path {time detected conductance}] {
        lassign $row time detected conductance
        lappend times $time
        lappend conductances [expr {1e-3 * $conductance}]
    }
    if {[llength $times] < 2} {
        error "$path holds no control record"
    }
    return [list $times $conductances]
}

# ============================================================================
# Window figures
# ============================================================================

# The last N whole periods of V01 in the samples given, as {begin end period}
proc agc::window {times values mid periods} {
    set rising [waveform::rising [waveform::crossings $times $values $mid]]
    if {[llength $rising] < $periods + 1} {
        error "V01 has [expr {max(0, [llength $rising] - 1)}] whole periods, $periods needed"
    }
    set begin [lindex $rising end-$periods]
    set end [lindex $rising end]
    return [list $begin $end [expr {($end - $begin) / $periods}]]
}

# The frozen loop drifts slowly, because the held mean conductance is not
# exactly the effective one under ripple. The samples are divided by the
# envelope's exponential trend over the window, which would otherwise leak
# into the harmonics (0.3 % of THD for a decay of 10 % over ten periods).
proc agc::steadied {times values mid begin end} {
    set crossings [waveform::crossings $times $values $mid]
    set envelope [waveform::envelope [waveform::extremes $times $values $crossings]]
    set rate [waveform::growth $envelope $begin $end]
    set result {}
    foreach time $times value $values {
        lappend result [expr {$mid + ($value - $mid) * exp(-$rate * ($time - $begin))}]
    }
    return $result
}

# Largest distance of the envelope from its final value, in percent, from
# the time given to the end of the window
proc agc::hunting {envelope final after end} {
    set largest {}
    foreach sample $envelope {
        lassign $sample time value
        if {$time >= $after && $time <= $end} {
            set distance [expr {abs($value - $final)}]
            if {$largest eq "" || $distance > $largest} {
                set largest $distance
            }
        }
    }
    if {$largest eq ""} {
        error "no envelope sample between [format %g $after] s and the window end"
    }
    return [expr {100.0 * $largest / $final}]
}

# ============================================================================
# Main
# ============================================================================

proc agc::usage {} {
    puts stderr "usage: tclsh agc.tcl ?-mid VOLTS? ?-start SECONDS? ?-periods N? ?-clip VOLTS?\
        ?-after SECONDS? ?-freeze SECONDS? ?-control FILE -r5a OHMS -r5b OHMS? FILE"
    exit 2
}

proc agc::main {arguments} {
    variable failed

    # Options
    set options [dict create -mid 0.0 -start 0.0 -periods 10 -clip {} -after {} -freeze {} \
        -control {} -r5a {} -r5b {}]
    set path {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {[dict exists $options $argument]} {
            if {![llength $arguments]} {
                puts stderr "agc: $argument needs a value"
                usage
            }
            set arguments [lassign $arguments value]
            if {$argument ne "-control" && ![string is double -strict $value]} {
                puts stderr "agc: $argument '$value' is not a number"
                usage
            }
            dict set options $argument $value
        } elseif {[string index $argument 0] eq "-" || $path ne ""} {
            puts stderr "agc: unexpected argument '$argument'"
            usage
        } else {
            set path $argument
        }
    }
    if {$path eq ""} {
        usage
    }
    dict with options {}
    if {![string is integer -strict ${-periods}] || ${-periods} < 2} {
        puts stderr "agc: -periods must be a whole number of at least 2"
        usage
    }
    if {${-control} ne "" && (${-r5a} eq "" || ${-r5b} eq "")} {
        puts stderr "agc: -control needs -r5a and -r5b"
        usage
    }
    if {${-clip} ne "" && ${-clip} <= 0.0} {
        puts stderr "agc: -clip must be above mid-rail"
        usage
    }

    if {[catch {waveform::read_wave $path} wave]} {
        fail $wave
        return 1
    }
    lassign $wave all_times all_first all_second
    lassign [waveform::between $all_times $all_first ${-start} ${-freeze}] times first
    lassign [waveform::between $all_times $all_second ${-start} ${-freeze}] times second
    if {[catch {window $times $first ${-mid} ${-periods}} window]} {
        fail $window
        return 1
    }
    lassign $window begin end period

    # Clip headroom: the clip level less the greater excursion from mid-rail
    # of either output over the whole run
    if {${-clip} ne ""} {
        set peak 0.0
        foreach time $all_times v01 $all_first v02 $all_second {
            if {$time >= ${-start}} {
                set peak [expr {max($peak, abs($v01 - ${-mid}), abs($v02 - ${-mid}))}]
            }
        }
        waveform::figure headroom_v [expr {${-clip} - $peak}]
    }

    # Hunting, the worse output, from the start-up budget on
    if {${-after} ne ""} {
        set worst {}
        foreach values [list $first $second] name {V01 V02} {
            set crossings [waveform::crossings $times $values ${-mid}]
            set envelope [waveform::envelope [waveform::extremes $times $values $crossings]]
            set final [waveform::peak_to_peak $times $values $begin $end]
            if {$final < $waveform::minimum_vpp} {
                fail [format "hunting: %s ends at %.4g Vpp, under %g Vpp" $name $final $waveform::minimum_vpp]
                set worst {}
                break
            }
            if {[catch {hunting $envelope $final ${-after} $end} distance]} {
                fail "hunting: $name $distance"
                set worst {}
                break
            }
            set worst [expr {$worst eq "" ? $distance : max($worst, $distance)}]
        }
        if {$worst ne ""} {
            waveform::figure hunting_percent $worst
        }
    }

    # Mean shunt conductance and the G5 of the T-network at that value
    if {${-control} ne ""} {
        if {[catch {read_control ${-control}} control]} {
            fail $control
        } elseif {[catch {waveform::mean {*}$control $begin $end} shunt]} {
            fail "shunt: $shunt"
        } else {
            waveform::figure shunt_us [expr {1e6 * $shunt}]
            set g5 [expr {1.0 / (${-r5a} + ${-r5b} + ${-r5a} * ${-r5b} * $shunt)}]
            waveform::figure g5_us [expr {1e6 * $g5}]
        }
    }

    # Ripple's share of THD: the live window against the last N periods with
    # the control frozen, which must begin a period or more after the freeze
    if {${-freeze} ne ""} {
        lassign [waveform::between $all_times $all_first ${-freeze}] frozen_times frozen_first
        lassign [waveform::between $all_times $all_second ${-freeze}] frozen_times frozen_second
        if {[catch {window $frozen_times $frozen_first ${-mid} ${-periods}} frozen_window]} {
            fail "frozen: $frozen_window"
        } elseif {[lindex $frozen_window 0] < ${-freeze} + [lindex $frozen_window 2]} {
            fail "frozen: the last ${-periods} periods begin within a period of the freeze"
        } elseif {[catch {
            lassign $frozen_window frozen_begin frozen_end frozen_period
            set live [expr {max([waveform::thd $times $first $begin $period ${-periods}],
                [waveform::thd $times $second $begin $period ${-periods}])}]
            set frozen 0.0
            foreach values [list $frozen_first $frozen_second] {
                set level [steadied $frozen_times $values ${-mid} $frozen_begin $frozen_end]
                set frozen [expr {max($frozen, [waveform::thd $frozen_times $level $frozen_begin $frozen_period ${-periods}])}]
            }
        } message]} {
            fail "thd: $message"
        } else {
            waveform::figure thd_frozen_percent $frozen
            waveform::figure ripple_thd_percent [expr {$live - $frozen}]
        }
    }
    return $failed
}

exit [agc::main $argv]
