# ----------------------------------------------------------------------------
# synthetic_wave.tcl    Known two-output waveforms in wrdata form
# ----------------------------------------------------------------------------
#
# synthetic_wave PATH ?-key value ...? writes time V01 V02 with uneven steps,
# then one column for each current given.
#   V01 = mid + offset1 + E(t) a1/2 (sin(wt) + sum of r sin(h wt + p1))
#   V02 = mid + offset2 + E(t) a2/2 (sin(wt - lag) + sum of r sin(h (wt - lag) + p2))
# a1 and a2 are in Vpp. lag (V02 behind V01), p1 (-phase1) and p2 (-phase2)
# are in degrees, and harmonics are given as {h r ...}. The envelope E(t) of
# V01, and of V02 unless -envelope2 is given, is one of:
#   flat             1
#   rise T0 TAU      0 before T0, then 1 - exp(-(t - T0) / TAU)
#   exp TAU          exp((t - stop) / TAU), 1 at the end, decaying for TAU < 0
#   steps E0 T1 E1 ...  E0 before T1, E1 from T1 to the next time, and so on
# Each current of -currents, in ampere, is one of:
#   constant I       I
#   ripple I0 I1 H   I0 + I1 sin(H wt)
#   ramp I0 SLOPE    I0 + SLOPE t, SLOPE in ampere a second

proc synthetic_envelope {shape time stop} {
    lassign $shape kind first second
    switch -- $kind {
        flat {
            return 1.0
        }
        rise {
            return [expr {$time < $first ? 0.0 : 1.0 - exp(-($time - $first) / $second)}]
        }
        exp {
            return [expr {exp(($time - $stop) / $first)}]
        }
        steps {
            set level $first
            foreach {edge value} [lrange $shape 2 end] {
                if {$time >= $edge} {
                    set level $value
                }
            }
            return $level
        }
    }
    error "unknown envelope $kind"
}

proc synthetic_current {shape time omega} {
    lassign $shape kind first second third
    switch -- $kind {
        constant {
            return $first
        }
        ripple {
            return [expr {$first + $second * sin($third * $omega * $time)}]
        }
        ramp {
            return [expr {$first + $second * $time}]
        }
    }
    error "unknown current $kind"
}

proc synthetic_wave {path args} {
    set options [dict merge {
        -frequency  1e6
        -stop       20e-6
        -step       2e-9
        -mid        0.0
        -a1         1.0
        -a2         1.0
        -lag        90.0
        -harmonics1 {}
        -harmonics2 {}
        -phase1     0.0
        -phase2     0.0
        -offset1    0.0
        -offset2    0.0
        -envelope   flat
        -envelope2  {}
        -currents   {}
        -seed       7
    } $args]
    dict with options {}

    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * ${-frequency}}]
    set lag [expr {${-lag} * $pi / 180.0}]
    set phase1 [expr {${-phase1} * $pi / 180.0}]
    set phase2 [expr {${-phase2} * $pi / 180.0}]
    if {${-envelope2} eq ""} {
        set -envelope2 ${-envelope}
    }

    file mkdir [file dirname $path]
    set handle [open $path w]
    expr {srand(${-seed})}
    set time 0.0
    while {$time <= ${-stop}} {
        set scale1 [synthetic_envelope ${-envelope} $time ${-stop}]
        set scale2 [synthetic_envelope ${-envelope2} $time ${-stop}]
        set angle [expr {$omega * $time}]
        set wave1 [expr {sin($angle)}]
        set wave2 [expr {sin($angle - $lag)}]
        foreach {harmonic ratio} ${-harmonics1} {
            set wave1 [expr {$wave1 + $ratio * sin($harmonic * $angle + $phase1)}]
        }
        foreach {harmonic ratio} ${-harmonics2} {
            set wave2 [expr {$wave2 + $ratio * sin($harmonic * ($angle - $lag) + $phase2)}]
        }
        set v01 [expr {${-mid} + ${-offset1} + $scale1 * ${-a1} / 2.0 * $wave1}]
        set v02 [expr {${-mid} + ${-offset2} + $scale2 * ${-a2} / 2.0 * $wave2}]
        set line [format " %.12e  %.12e  %.12e " $time $v01 $v02]
        foreach shape ${-currents} {
            append line [format " %.12e " [synthetic_current $shape $time $omega]]
        }
        puts $handle $line

        # Steps between 0.4 and 1.6 times the nominal one
        set time [expr {$time + ${-step} * (0.4 + 1.2 * rand())}]
    }
    close $handle
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    synthetic_wave {*}$argv
}
