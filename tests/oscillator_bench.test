# ----------------------------------------------------------------------------
# oscillator_bench.test    Oscillation testbench and its post step, stand-ins
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] bench.tcl]
set root $::tests_root
set deck build/bench/quadrature_oscillator_tb_oscillation.spice
set cells {quadrature_oscillator amplitude_control otra bias}
set post [file join $root blocks quadrature_oscillator waveform.tcl]

# Run the bench on the stand-in cell with PARAMETERS on its instance, then
# the post step as signoff runs it; returns {ngspice-code post-code figures}
proc oscillation_case {run parameters} {
    global root deck cells post
    set folder [file join $root build tests oscillator_bench $run]
    file delete -force $folder
    file mkdir $folder
    set lines [deck_without [file join $root $deck] $cells]
    set lines [lmap line $lines {
        expr {[regexp {^xdut } $line] ? "$line $parameters" : $line}
    }]
    set end [lsearch -regexp $lines {^\.end\s*$}]
    set lines [linsert $lines $end ".include [file join $root tests cases oscillator_standins.spice]"]
    set handle [open [file join $folder deck.spice] w]
    puts $handle [join $lines \n]
    close $handle
    set ngspice [catch {exec sh -c {cd "$1" && exec ngspice -b deck.spice} sh $folder 2>@1} output]
    set code [catch {exec [info nameofexecutable] $post -start 1e-6 -currents total \
        [file join $folder oscillation.txt] 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $ngspice $code $figures]
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "no $name"
    }
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance ? "near" : $value}
}

set known [oscillation_case known {}]
set figures [lindex $known 2]

test oscillator-bench-1 {every figure that a row of the oscillator configuration reads is printed} -body {
    list [lrange $known 0 1] [unprinted signoff/quadrature_oscillator.toml oscillation $figures]
} -result {{0 0} {}}

test oscillator-bench-2 {hand calculation: 3.3 V over 33 kOhm reads 100 uA, not 50, 200 or -100} -body {
    near $figures supply_current_ua 100.0 0.05
} -result near

test oscillator-bench-3 {hand calculation: V02 86 degrees behind V01 reads 4 degrees, with 2 % second harmonic on V01} -body {
    near $figures phase_error_deg 4.0 0.02
} -result near

test oscillator-bench-4 {frequency, amplitude and THD of the known outputs} -body {
    list [near $figures frequency_mhz 1.0 1e-4] [near $figures amplitude_vpp 1.2 0.002] \
        [near $figures thd_percent 2.0 0.02]
} -result {near near near}

test oscillator-bench-5 {hand calculation: a rise of 3 us enters 10 % of the final swing 3 ln(10) = 6.9 us after the ramp} -body {
    near $figures startup_us 6.908 0.5
} -result near

test oscillator-bench-6 {V02 leading V01 by 86 degrees reads 176, not 4} -body {
    near [lindex [oscillation_case leading {lag=-86}] 2] phase_error_deg 176.0 0.02
} -result near

test oscillator-bench-7 {outputs of 0.45 Vpp print no start-up, quadrature or amplitude, and the post step fails} -body {
    lassign [oscillation_case small {vpp=0.45}] ngspice code small
    list $ngspice $code [dict exists $small startup_us] [dict exists $small phase_error_deg] \
        [dict exists $small amplitude_vpp] [dict exists $small frequency_mhz]
} -result {0 1 0 0 0 1}

test oscillator-bench-8 {outputs still rising at the end of the run print no start-up time} -body {
    lassign [oscillation_case slow {rise=100e-6}] ngspice code slow
    list $code [dict exists $slow startup_us]
} -result {1 0}

cleanupTests
