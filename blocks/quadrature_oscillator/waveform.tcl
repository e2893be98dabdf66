# ----------------------------------------------------------------------------
# waveform.tcl    Oscillator figures from a two-output transient
# ----------------------------------------------------------------------------

# The input is ngspice wrdata output written with wr_singlescale and without
# vector names: time, V01 and V02, then one column for each name given with
# -currents (supply currents in ampere, positive when drawn from the supply).
# -mid gives the mid-rail level (0 where the deck writes the outputs relative
# to mid-rail). Every figure is measured over the last N whole periods of V01,
# up to -stop when it is given, and start-up from -start. A figure that cannot
# be measured is not printed, the reason goes to stderr and the exit code is 1.

namespace eval waveform {
    variable minimum_vpp  0.5
    variable band         0.10
    variable drift_limit  0.10
    variable harmonics    10
    variable per_period   128
    variable hysteresis   0.01
    # V02 / V01 = G2 / (jw C4 - G5) puts V02 behind V01 by 90 degrees
    variable ideal_lag    90.0
    variable failed       0
}

proc waveform::fail {message} {
    variable failed
    puts stderr "waveform: $message"
    set failed 1
}

proc waveform::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ============================================================================
# Reading
# ============================================================================

# Rows of numbers with the given column names, the first being time, which
# must not run back
proc waveform::read_columns {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] columns, $names expected"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
                    || [catch {expr {double($field)}}]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {[llength $rows] && $time < [lindex $rows end 0]} {
            error "$path line $number: time $time runs back from [lindex $rows end 0]"
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    return $rows
}

# Time, V01, V02 and a list for each current column
proc waveform::read_wave {path {currents {}}} {
    set times {}
    set first {}
    set second {}
    set count [llength $currents]
    for {set index 0} {$index < $count} {incr index} {
        set column($index) {}
    }
    foreach row [read_columns $path [list time V01 V02 {*}$currents]] {
        lassign $row time v01 v02

        # A repeated time point keeps its last values
        if {[llength $times] && $time == [lindex $times end]} {
            set times [lreplace $times end end]
            set first [lreplace $first end end]
            set second [lreplace $second end end]
            for {set index 0} {$index < $count} {incr index} {
                set column($index) [lreplace $column($index) end end]
            }
        }
        lappend times $time
        lappend first $v01
        lappend second $v02
        for {set index 0} {$index < $count} {incr index} {
            lappend column($index) [lindex $row [expr {3 + $index}]]
        }
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    set columns {}
    for {set index 0} {$index < $count} {incr index} {
        lappend columns $column($index)
    }
    return [list $times $first $second $columns]
}

# Samples from the start time up to the stop time, if one is given
proc waveform::between {times values start {stop {}}} {
    set first 0
    foreach time $times {
        if {$time >= $start} {
            break
        }
        incr first
    }
    set last [expr {[llength $times] - 1}]
    if {$stop ne ""} {
        while {$last >= $first && [lindex $times $last] > $stop} {
            incr last -1
        }
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# ============================================================================
# Crossings, extremes and envelope
# ============================================================================

# Mid-rail crossings as {time sense}, sense 1 rising and -1 falling. A
# crossing counts once the output has moved a small band past mid-rail, so
# that solver noise near mid-rail adds no crossings; its time is the linear
# interpolation of the last pair of samples on either side of mid-rail.
proc waveform::crossings {times values mid} {
    variable hysteresis
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value - $mid))}]
    }
    set margin [expr {$hysteresis * $peak}]
    if {$peak == 0.0} {
        return {}
    }

    set result {}
    set state 0
    set candidate {}
    set previous_time {}
    set previous {}
    foreach time $times value $values {
        set level [expr {$value - $mid}]
        if {$previous ne ""} {
            if {($previous < 0.0 && $level >= 0.0) || ($previous >= 0.0 && $level < 0.0)} {
                set candidate [expr {$previous_time + ($time - $previous_time) * (-$previous) / ($level - $previous)}]
            }
        }
        if {$state <= 0 && $level > $margin} {
            if {$state < 0} {
                lappend result [list $candidate 1]
            }
            set state 1
        } elseif {$state >= 0 && $level < -$margin} {
            if {$state > 0} {
                lappend result [list $candidate -1]
            }
            set state -1
        }
        set previous_time $time
        set previous $level
    }
    return $result
}

proc waveform::rising {crossings} {
    set result {}
    foreach crossing $crossings {
        lassign $crossing time sense
        if {$sense > 0} {
            lappend result $time
        }
    }
    return $result
}

# The highest sample after each rising crossing and the lowest after each
# falling one, up to the next crossing, as {time value}
proc waveform::extremes {times values crossings} {
    set result {}
    set index 0
    set count [llength $times]
    foreach crossing [lrange $crossings 0 end-1] next [lrange $crossings 1 end] {
        lassign $crossing begin sense
        set end [lindex $next 0]
        while {$index < $count && [lindex $times $index] < $begin} {
            incr index
        }
        set best {}
        while {$index < $count && [lindex $times $index] < $end} {
            set value [lindex $values $index]
            if {$best eq "" || $sense * $value > $sense * [lindex $best 1]} {
                set best [list [lindex $times $index] $value]
            }
            incr index
        }
        if {$best ne ""} {
            lappend result $best
        }
    }
    return $result
}

# Peak-to-peak between neighbouring extremes, placed midway between them
proc waveform::envelope {extremes} {
    set result {}
    foreach previous [lrange $extremes 0 end-1] extreme [lrange $extremes 1 end] {
        lassign $previous time_a value_a
        lassign $extreme time_b value_b
        lappend result [list [expr {($time_a + $time_b) / 2.0}] [expr {abs($value_b - $value_a)}]]
    }
    return $result
}

# ============================================================================
# Window figures
# ============================================================================

proc waveform::peak_to_peak {times values begin end} {
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time < $begin || $time > $end} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        return 0.0
    }
    return [expr {$high - $low}]
}

# Cubic interpolation through the four samples around each point, onto count
# uniform points from begin; linear interpolation would take about 0.1 % off
# a third harmonic at 200 samples a period
proc waveform::resample {times values begin span count} {
    set result {}
    set index 0
    set size [llength $times]
    set last [expr {$size - 2}]
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$begin + $span * $point / double($count)}]
        while {$index < $last && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set first [expr {min(max($index - 1, 0), max($size - 4, 0))}]
        set stencil [lrange $times $first [expr {$first + 3}]]
        set sum 0.0
        foreach node $stencil value [lrange $values $first [expr {$first + 3}]] {
            set weight 1.0
            foreach other $stencil {
                if {$other != $node} {
                    set weight [expr {$weight * ($time - $other) / ($node - $other)}]
                }
            }
            set sum [expr {$sum + $weight * $value}]
        }
        lappend result $sum
    }
    return $result
}

# Harmonics 1 to highest as {real imaginary}, by a DFT of a whole number of
# periods resampled uniformly (ngspice steps are uneven)
proc waveform::spectrum {times values begin period periods highest} {
    variable per_period
    set count [expr {$per_period * $periods}]
    set samples [resample $times $values $begin [expr {$period * $periods}] $count]
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set harmonic 1} {$harmonic <= $highest} {incr harmonic} {
        set real 0.0
        set imaginary 0.0
        set step [expr {2.0 * $pi * $harmonic / $per_period}]
        set point 0
        foreach sample $samples {
            set angle [expr {$step * $point}]
            set real [expr {$real + $sample * cos($angle)}]
            set imaginary [expr {$imaginary - $sample * sin($angle)}]
            incr point
        }
        lappend result [list $real $imaginary]
    }
    return $result
}

# Harmonics 2 to 10 over the fundamental, in percent
proc waveform::thd {times values begin period periods} {
    variable harmonics
    set lines [spectrum $times $values $begin $period $periods $harmonics]
    lassign [lindex $lines 0] real imaginary
    set fundamental [expr {hypot($real, $imaginary)}]
    if {$fundamental == 0.0} {
        error "no fundamental"
    }
    set power 0.0
    foreach line [lrange $lines 1 end] {
        lassign $line real imaginary
        set power [expr {$power + $real * $real + $imaginary * $imaginary}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

# Angle in degrees wrapped to (-180, 180]
proc waveform::wrapped {angle} {
    return [expr {$angle - 360.0 * ceil(($angle - 180.0) / 360.0)}]
}

# Lag of V02 behind V01 in degrees, (-180, 180], from the phases of their
# fundamentals. Zero crossings are not used, because harmonics move them.
proc waveform::lag {times first second begin period periods} {
    set fundamentals {}
    foreach values [list $first $second] name {V01 V02} {
        lassign [lindex [spectrum $times $values $begin $period $periods 1] 0] real imaginary
        if {$real == 0.0 && $imaginary == 0.0} {
            error "$name has no fundamental"
        }
        lappend fundamentals [expr {atan2($imaginary, $real)}]
    }
    set pi [expr {acos(-1.0)}]
    return [wrapped [expr {([lindex $fundamentals 0] - [lindex $fundamentals 1]) * 180.0 / $pi}]]
}

# Outputs about mid-rail with the envelope's exponential trend taken out
proc waveform::detrended {times values mid rate begin} {
    set result {}
    foreach time $times value $values {
        lappend result [expr {($value - $mid) * exp(-$rate * ($time - $begin))}]
    }
    return $result
}

# Time-weighted mean over begin to end, trapezoids between samples
proc waveform::mean {times values begin end} {
    set area 0.0
    set span 0.0
    foreach time_a [lrange $times 0 end-1] time_b [lrange $times 1 end] \
            value_a [lrange $values 0 end-1] value_b [lrange $values 1 end] {
        if {$time_b <= $begin || $time_a >= $end || $time_b == $time_a} {
            continue
        }
        set from [expr {max($time_a, $begin)}]
        set to [expr {min($time_b, $end)}]
        set slope [expr {($value_b - $value_a) / ($time_b - $time_a)}]
        set at_from [expr {$value_a + $slope * ($from - $time_a)}]
        set at_to [expr {$value_a + $slope * ($to - $time_a)}]
        set area [expr {$area + 0.5 * ($at_from + $at_to) * ($to - $from)}]
        set span [expr {$span + $to - $from}]
    }
    if {$span < 0.99 * ($end - $begin)} {
        error "the record does not cover the window"
    }
    return [expr {$area / $span}]
}

# Least-squares slope of ln(envelope) within the window, per second
proc waveform::growth {envelope begin end} {
    set count 0
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    foreach sample $envelope {
        lassign $sample time value
        if {$time < $begin || $time > $end || $value <= 0.0} {
            continue
        }
        set y [expr {log($value)}]
        set t [expr {$time - $begin}]
        incr count
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_ty [expr {$sum_ty + $t * $y}]
    }
    set spread [expr {$count * $sum_tt - $sum_t * $sum_t}]
    if {$count < 3 || $spread <= 0.0} {
        error "too few envelope samples in the window"
    }
    return [expr {($count * $sum_ty - $sum_t * $sum_y) / $spread}]
}

# Time at which the envelope last enters 10 % of final and stays there,
# interpolated at the band edge it crossed
proc waveform::entry_time {envelope final} {
    variable band
    set low [expr {(1.0 - $band) * $final}]
    set high [expr {(1.0 + $band) * $final}]
    set outside -1
    set index 0
    foreach sample $envelope {
        set value [lindex $sample 1]
        if {$value < $low || $value > $high} {
            set outside $index
        }
        incr index
    }
    if {$outside == [llength $envelope] - 1} {
        error "the envelope ends outside 10 % of its final value"
    }
    if {$outside < 0} {
        return [lindex $envelope 0 0]
    }
    lassign [lindex $envelope $outside] time_a value_a
    lassign [lindex $envelope [expr {$outside + 1}]] time_b value_b
    set edge [expr {$value_a < $low ? $low : $high}]
    return [expr {$time_a + ($time_b - $time_a) * ($edge - $value_a) / ($value_b - $value_a)}]
}

# ============================================================================
# Main
# ============================================================================

proc waveform::usage {} {
    puts stderr "usage: tclsh waveform.tcl ?-mid VOLTS? ?-start SECONDS? ?-stop SECONDS? ?-periods N?\
        ?-growth? ?-currents NAMES? FILE"
    exit 2
}

# The -currents list: lowercase words joined by underscores, each once
proc waveform::current_names {value} {
    if {[catch {llength $value} count]} {
        error "-currents '$value' is not a list"
    }
    if {$count == 0} {
        error "-currents needs at least one name"
    }
    set seen {}
    foreach name $value {
        if {![regexp {^[a-z]+(_[a-z]+)*$} $name]} {
            error "-currents name '$name' is not a lowercase word"
        }
        if {$name in $seen} {
            error "-currents names '$name' twice"
        }
        lappend seen $name
    }
    return $value
}

proc waveform::main {arguments} {
    variable failed
    variable minimum_vpp
    variable drift_limit
    variable ideal_lag

    # Options
    set mid 0.0
    set start 0.0
    set stop {}
    set periods 10
    set show_growth 0
    set currents {}
    set path {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -mid - -start - -stop - -periods - -currents {
                if {![llength $arguments]} {
                    puts stderr "waveform: $argument needs a value"
                    usage
                }
                set arguments [lassign $arguments value]
                if {$argument eq "-currents"} {
                    if {[catch {current_names $value} currents]} {
                        puts stderr "waveform: $currents"
                        usage
                    }
                    continue
                }
                if {![string is double -strict $value]} {
                    puts stderr "waveform: $argument '$value' is not a number"
                    usage
                }
                set [string range $argument 1 end] $value
            }
            -growth {
                set show_growth 1
            }
            default {
                if {[string index $argument 0] eq "-" || $path ne ""} {
                    puts stderr "waveform: unexpected argument '$argument'"
                    usage
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        usage
    }
    if {![string is integer -strict $periods] || $periods < 2} {
        puts stderr "waveform: -periods must be a whole number of at least 2"
        usage
    }

    if {[catch {read_wave $path $currents} wave]} {
        fail $wave
        return 1
    }
    lassign $wave all_times all_first all_second all_currents
    if {$stop ne "" && $stop <= $start} {
        fail "-stop $stop is not after -start $start"
        return 1
    }
    lassign [between $all_times $all_first $start $stop] times first
    lassign [between $all_times $all_second $start $stop] times second

    # Window and frequency from V01
    set crossings_first [crossings $times $first $mid]
    set rising_first [rising $crossings_first]
    if {![llength $rising_first]} {
        fail "V01 never crosses mid-rail ($mid V) after $start s"
        return 1
    }
    if {[llength $rising_first] < $periods + 1} {
        fail "V01 has [expr {max(0, [llength $rising_first] - 1)}] whole periods after $start s, $periods needed"
        return 1
    }
    set begin [lindex $rising_first end-$periods]
    set end [lindex $rising_first end]
    set period [expr {($end - $begin) / $periods}]

    # Oscillation: both outputs cross mid-rail, the lesser swing is 0.5 Vpp
    # or more and neither envelope drifts by more than 10 % over the window
    set oscillates 1
    set crossings_second [crossings $times $second $mid]
    if {![llength $crossings_second]} {
        fail "no oscillation: V02 never crosses mid-rail ($mid V) after $start s"
        set oscillates 0
    }

    set swing_first [peak_to_peak $times $first $begin $end]
    set swing_second [peak_to_peak $times $second $begin $end]
    set amplitude [expr {min($swing_first, $swing_second)}]
    if {$amplitude < $minimum_vpp} {
        set name [expr {$swing_first <= $swing_second ? "V01" : "V02"}]
        fail [format "no oscillation: %s swings %.4g Vpp, under %g Vpp" $name $amplitude $minimum_vpp]
        set oscillates 0
    }

    set envelopes {}
    set rates {}
    foreach values [list $first $second] crossings [list $crossings_first $crossings_second] name {V01 V02} {
        set envelope [envelope [extremes $times $values $crossings]]
        lappend envelopes $envelope
        if {![llength $crossings]} {
            continue
        }
        if {[catch {growth $envelope $begin $end} rate]} {
            fail "no oscillation: $name has $rate"
            set oscillates 0
            continue
        }
        lappend rates $rate
        set drift [expr {exp($rate * ($end - $begin)) - 1.0}]
        if {abs($drift) > $drift_limit} {
            set sense [expr {$drift > 0 ? "grows" : "decays"}]
            fail [format "no oscillation: %s still %s by %.1f %% over the last %d periods" \
                $name $sense [expr {100.0 * abs($drift)}] $periods]
            set oscillates 0
        }
    }

    # Figures of the window
    figure frequency_mhz [expr {1e-6 / $period}]

    # Phase from the fundamentals. Each output is first divided by its
    # envelope's exponential trend, which would otherwise shift the lag by
    # sigma / w (0.09 degree for a drift of 10 % over ten periods).
    if {$oscillates} {
        if {[catch {
            lassign $rates rate_first rate_second
            lag $times [detrended $times $first $mid $rate_first $begin] \
                [detrended $times $second $mid $rate_second $begin] $begin $period $periods
        } lag]} {
            fail "phase: $lag"
        } else {
            figure phase_error_deg [expr {abs([wrapped [expr {$lag - $ideal_lag}]])}]
        }
        figure amplitude_vpp $amplitude
    }

    set distortion 0.0
    foreach values [list $first $second] name {V01 V02} {
        if {[catch {thd $times $values $begin $period $periods} percent]} {
            fail "thd: $name has $percent"
            set distortion {}
            break
        }
        set distortion [expr {max($distortion, $percent)}]
    }
    if {$distortion ne ""} {
        figure thd_percent $distortion
    }

    if {$show_growth} {
        if {[llength $rates] == 2} {
            figure growth_per_us [expr {([lindex $rates 0] + [lindex $rates 1]) / 2e6}]
        } else {
            fail "growth: the envelope of an output cannot be fitted"
        }
    }

    # Start-up. An envelope inside the band from its first point on is timed
    # at that point, about a period after the start.
    if {$oscillates} {
        set latest $start
        set settled 1
        foreach envelope $envelopes final [list $swing_first $swing_second] name {V01 V02} {
            if {[catch {entry_time $envelope $final} time]} {
                fail "startup: $name $time"
                set settled 0
                break
            }
            set latest [expr {max($latest, $time)}]
        }
        if {$settled} {
            figure startup_us [expr {($latest - $start) * 1e6}]
        }
    }

    # Supply currents, the total first
    foreach name $currents values $all_currents {
        lassign [between $all_times $values $start $stop] current_times current_values
        if {[catch {mean $current_times $current_values $begin $end} current]} {
            fail "current $name: $current"
            continue
        }
        if {$name eq [lindex $currents 0]} {
            figure supply_current_ua [expr {1e6 * $current}]
        } else {
            figure current_${name}_ua [expr {1e6 * $current}]
        }
    }
    return $failed
}

# The procedures can be sourced by other measurement scripts
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [waveform::main $argv]
}
