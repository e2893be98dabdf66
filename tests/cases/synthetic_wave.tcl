# ----------------------------------------------------------------------------
# synthetic_wave.tcl    Known two-output waveforms in wrdata form
# ----------------------------------------------------------------------------
#
# synthetic_wave PATH ?-key value ...? writes time V01 V02 with uneven steps.
#   V01 = mid + offset1 + E(t) a1/2 (sin(wt) + sum of r sin(h wt))
#   V02 = mid + offset2 + E(t) a2/2 (sin(wt - lag) + sum of r sin(h (wt - lag)))
# a1 and a2 are in Vpp, lag in degrees (V02 behind V01), harmonics as
# {h r ...}. The envelope E(t) of V01, and of V02 unless -envelope2 is given,
# is one of:
#   flat             1
#   rise T0 TAU      0 before T0, then 1 - exp(-(t - T0) / TAU)
#   exp TAU          exp((t - stop) / TAU), 1 at the end, decaying for TAU < 0
#   steps E0 T1 E1 ...  E0 before T1, E1 from T1 to the next time, and so on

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
        -offset1    0.0
        -offset2    0.0
        -envelope   flat
        -envelope2  {}
        -seed       7
    } $args]
    dict with options {}

    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * ${-frequency}}]
    set lag [expr {${-lag} * $pi / 180.0}]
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
            set wave1 [expr {$wave1 + $ratio * sin($harmonic * $angle)}]
        }
        foreach {harmonic ratio} ${-harmonics2} {
            set wave2 [expr {$wave2 + $ratio * sin($harmonic * ($angle - $lag))}]
        }
        set v01 [expr {${-mid} + ${-offset1} + $scale1 * ${-a1} / 2.0 * $wave1}]
        set v02 [expr {${-mid} + ${-offset2} + $scale2 * ${-a2} / 2.0 * $wave2}]
        puts $handle [format " %.12e  %.12e  %.12e " $time $v01 $v02]

        # Steps between 0.4 and 1.6 times the nominal one
        set time [expr {$time + ${-step} * (0.4 + 1.2 * rand())}]
    }
    close $handle
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    synthetic_wave {*}$argv
}
