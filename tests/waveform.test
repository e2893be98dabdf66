# ----------------------------------------------------------------------------
# waveform.test    Oscillator waveform figures on synthetic transients
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here cases synthetic_wave.tcl]

set script [file join $root blocks quadrature_oscillator waveform.tcl]
set folder [file join $root build tests waveform]
file mkdir $folder

# Runs waveform.tcl on PATH; returns {exit-code figures stderr}
proc measure {path args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args $path 2>@1} output]
    set figures {}
    set messages {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne "child process exited abnormally"} {
            lappend messages $line
        }
    }
    return [list $code $figures [join $messages \n]]
}

# Writes a synthetic case and measures it
proc synthetic {name options args} {
    global folder
    return [measure [synthetic_wave [file join $folder $name.txt] {*}$options] {*}$args]
}

# The figure rounded to the given decimals, or its absence
proc figure {figures name digits} {
    if {![dict exists $figures $name]} {
        return none
    }
    return [format %.${digits}f [dict get $figures $name]]
}

proc write_text {name text} {
    global folder
    set path [file join $folder $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ============================================================================
# Frequency
# ============================================================================

test waveform-1 {hand calculation: a clean quadrature pair at 1 MHz} -body {
    lassign [synthetic clean {}] code figures
    list $code [figure $figures frequency_mhz 4] [figure $figures phase_error_deg 2] \
        [figure $figures amplitude_vpp 3] [figure $figures thd_percent 3]
} -result {0 1.0000 0.00 1.000 0.000}

test waveform-2 {0.963 MHz reads as 0.963, not its period or double} -body {
    lassign [synthetic typical {-frequency 0.963e6}] code figures
    figure $figures frequency_mhz 4
} -result 0.9630

test waveform-3 {mid-rail given as an argument} -body {
    lassign [synthetic offset_mid {-mid 1.65}] code_mid figures_mid
    lassign [synthetic offset_mid {-mid 1.65} -mid 1.65] code figures
    list $code [figure $figures frequency_mhz 4] [figure $figures amplitude_vpp 3] \
        $code_mid $figures_mid
} -result {0 1.0000 1.000 1 {}}

# ============================================================================
# Phase: V02 lags V01 by 90 degrees in this netlist
# ============================================================================

test waveform-4 {V02 lagging by 87 degrees is 3 degrees of error} -body {
    lassign [synthetic lag_87 {-lag 87}] code figures
    figure $figures phase_error_deg 2
} -result 3.00

test waveform-5 {V02 lagging by 93 degrees is 3 degrees of error} -body {
    lassign [synthetic lag_93 {-lag 93}] code figures
    figure $figures phase_error_deg 2
} -result 3.00

test waveform-6 {V02 leading by 87 degrees is 177 degrees of error} -body {
    lassign [synthetic lead_87 {-lag -87}] code figures
    figure $figures phase_error_deg 2
} -result 177.00

test waveform-7 {swapped outputs read as 180 degrees of error} -body {
    lassign [synthetic swapped {-lag -90}] code figures
    figure $figures phase_error_deg 2
} -result 180.00

test waveform-8 {V02 in phase with V01 is 90 degrees of error} -body {
    lassign [synthetic in_phase {-lag 0}] code figures
    figure $figures phase_error_deg 2
} -result 90.00

# Hand calculation: 85 - 90 = -5 and 95 - 90 = 5, both 5 degrees off, and
# -90 - 90 = -180 wraps to 180
test waveform-47 {hand calculation: lags of 85 and 95 degrees read 5, -90 reads 180} -body {
    set result {}
    foreach lag {85 95 -90} {
        lassign [synthetic lag_$lag [list -lag $lag]] code figures
        lappend result [figure $figures phase_error_deg 2]
    }
    set result
} -result {5.00 5.00 180.00}

# V01 carries 3 % of cos(2wt) and V02 3 % of -cos(2(wt - lag)), which move
# their rising crossings by 0.03 rad (1.72 degrees) earlier and later. The
# fundamentals keep the lag of 87.2 degrees.
test waveform-48 {3 % second harmonic that moves the crossings leaves 2.8 degrees} -body {
    lassign [synthetic second_moved {-lag 87.2 -harmonics1 {2 0.03} -harmonics2 {2 0.03}
        -phase1 90 -phase2 -90}] code figures
    set value [dict get $figures phase_error_deg]
    list $code [expr {abs($value - 2.8) < 0.05 ? "2.8" : $value}]
} -result {0 2.8}

test waveform-49 {an error just past 5 degrees reads 5.05} -body {
    lassign [synthetic error_past {-lag 84.95}] code figures
    figure $figures phase_error_deg 2
} -result 5.05

test waveform-50 {an error just inside 5 degrees reads 4.95} -body {
    lassign [synthetic error_inside {-lag 85.05}] code figures
    figure $figures phase_error_deg 2
} -result 4.95

# ============================================================================
# Amplitude and distortion, the lesser and the greater of the two outputs
# ============================================================================

test waveform-9 {amplitudes of 1.2 and 1.0 Vpp give 1.0} -body {
    lassign [synthetic amplitude_first {-a1 1.2 -a2 1.0}] code figures
    figure $figures amplitude_vpp 3
} -result 1.000

test waveform-10 {amplitudes of 1.0 and 1.2 Vpp give 1.0} -body {
    lassign [synthetic amplitude_second {-a1 1.0 -a2 1.2}] code figures
    figure $figures amplitude_vpp 3
} -result 1.000

# sin(x) + 0.05 sin(3x) peaks at x = 90 degrees, 1 - 0.05, so 0.95 Vpp
test waveform-11 {5 % third harmonic gives 5.000 % THD} -body {
    lassign [synthetic third {-harmonics1 {3 0.05}}] code figures
    list [figure $figures thd_percent 3] [figure $figures amplitude_vpp 3]
} -result {5.000 0.950}

test waveform-12 {3 % second and 4 % third harmonic give 5 % THD} -body {
    lassign [synthetic second_third {-harmonics2 {2 0.03 3 0.04}}] code figures
    figure $figures thd_percent 3
} -result 5.000

test waveform-13 {THD of 2 % and 3 % gives 3 %} -body {
    lassign [synthetic thd_first {-harmonics1 {2 0.02} -harmonics2 {3 0.03}}] code figures
    figure $figures thd_percent 3
} -result 3.000

test waveform-14 {THD of 3 % and 2 % gives 3 %} -body {
    lassign [synthetic thd_second {-harmonics1 {3 0.03} -harmonics2 {2 0.02}}] code figures
    figure $figures thd_percent 3
} -result 3.000

test waveform-15 {the tenth harmonic counts, the eleventh does not} -body {
    lassign [synthetic tenth {-harmonics1 {10 0.04} -harmonics2 {11 0.04}}] code figures
    figure $figures thd_percent 2
} -result 4.00

# ============================================================================
# Start-up
# ============================================================================

# Envelope 1 - exp(-t / 5 us) from the end of the ramp at 1 us enters 10 %
# at 5 us ln 10 = 11.513 us. The envelope is read each half period, which
# places it within 0.02 us.
test waveform-16 {hand calculation: 5 us time constant settles in 11.51 us} -body {
    lassign [synthetic rise_5 {-stop 60e-6 -envelope {rise 1e-6 5e-6}} -start 1e-6] code figures
    set value [dict get $figures startup_us]
    list $code [expr {abs($value - 11.513) < 0.03 ? "11.51" : $value}]
} -result {0 11.51}

test waveform-17 {start-up is counted from the start argument} -body {
    lassign [measure [file join $folder rise_5.txt] -start 0] code figures
    set value [dict get $figures startup_us]
    expr {abs($value - 12.513) < 0.03 ? "12.51" : $value}
} -result 12.51

# 2 us ln 10 = 4.605 us and 5 us ln 10 = 11.513 us, the later one counts
test waveform-18 {the later output counts, V02 slower} -body {
    lassign [synthetic rise_later_second {-stop 60e-6 -envelope {rise 1e-6 2e-6}
        -envelope2 {rise 1e-6 5e-6}} -start 1e-6] code figures
    set value [dict get $figures startup_us]
    expr {abs($value - 11.513) < 0.03 ? "11.51" : $value}
} -result 11.51

test waveform-19 {the later output counts, V01 slower} -body {
    lassign [synthetic rise_later_first {-stop 60e-6 -envelope {rise 1e-6 5e-6}
        -envelope2 {rise 1e-6 2e-6}} -start 1e-6] code figures
    set value [dict get $figures startup_us]
    expr {abs($value - 11.513) < 0.03 ? "11.51" : $value}
} -result 11.51

test waveform-20 {hand calculation: 2 us time constant settles in 4.61 us} -body {
    lassign [synthetic rise_2 {-stop 40e-6 -envelope {rise 1e-6 2e-6}} -start 1e-6] code figures
    set value [dict get $figures startup_us]
    expr {abs($value - 4.605) < 0.03 ? "4.61" : $value}
} -result 4.61

test waveform-21 {a decaying run prints no start-up time and fails} -body {
    lassign [synthetic decaying {-stop 30e-6 -a1 2 -a2 2 -envelope {exp -20e-6}} -start 1e-6] \
        code figures message
    list $code [figure $figures startup_us 2] [figure $figures frequency_mhz 3] \
        [string match "*V01 still decays by 39.3 %*" $message]
} -result {1 none 1.000 1}

# Growth of exp(t / 20 us) is 0.05 per us, 64.9 % over 10 us
test waveform-22 {a growing run prints no start-up time and fails} -body {
    lassign [synthetic growing {-stop 30e-6 -envelope {exp 20e-6}} -growth] code figures message
    list $code [figure $figures startup_us 2] [figure $figures growth_per_us 4] \
        [string match "*V02 still grows by 64.9 %*" $message]
} -result {1 none 0.0500 1}

test waveform-23 {decay reads as a negative growth rate} -body {
    lassign [measure [file join $folder decaying.txt] -growth] code figures
    figure $figures growth_per_us 4
} -result -0.0500

# 10 us / ln 1.09 = 116.0 us gives 9 % over the last ten periods, and
# 10 us / ln 1.11 = 95.8 us gives 11 %
test waveform-24 {9 % growth over the last periods is settled} -body {
    lassign [synthetic drift_inside {-stop 40e-6 -envelope {exp 116.04e-6}}] code figures
    list $code [dict exists $figures startup_us]
} -result {0 1}

test waveform-25 {11 % growth over the last periods is not} -body {
    lassign [synthetic drift_past {-stop 40e-6 -envelope {exp 95.82e-6}}] code figures message
    list $code [dict exists $figures startup_us] [string match "*grows by 11.0 %*" $message]
} -result {1 0 1}

test waveform-26 {a final amplitude of 0.49 Vpp prints no start-up time and, as no oscillation, no amplitude} -body {
    lassign [synthetic small {-a1 0.49 -a2 0.49}] code figures message
    list $code [figure $figures amplitude_vpp 3] [dict exists $figures startup_us] \
        [string match "*0.49 Vpp, under 0.5 Vpp*" $message]
} -result {1 none 0 1}

test waveform-27 {0.51 Vpp prints a start-up time} -body {
    lassign [synthetic large {-a1 0.51 -a2 0.51}] code figures
    list $code [figure $figures amplitude_vpp 3] [dict exists $figures startup_us]
} -result {0 0.510 1}

test waveform-28 {0.49 Vpp on V02 alone prints no start-up time and, as no oscillation, no amplitude} -body {
    lassign [synthetic small_second {-a1 1.0 -a2 0.49}] code figures
    list $code [figure $figures amplitude_vpp 3] [dict exists $figures startup_us]
} -result {1 none 0}

# ============================================================================
# Inputs that cannot be measured
# ============================================================================

test waveform-29 {a missing file fails with no figure} -body {
    lassign [measure [file join $folder nosuch.txt]] code figures message
    list $code $figures [string match "*cannot read*" $message]
} -result {1 {} 1}

test waveform-30 {an empty file fails with no figure} -body {
    lassign [measure [write_text empty ""]] code figures message
    list $code $figures [string match "*holds no waveform*" $message]
} -result {1 {} 1}

proc garble {name line replacement {source clean}} {
    global folder
    set handle [open [file join $folder $source.txt]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [write_text $name [join [lreplace $lines $line $line $replacement] \n]\n]
}

test waveform-31 {a non-numeric field fails with no figure} -body {
    lassign [measure [garble garbled 500 { 1.0e-6  0.5  0.5x }]] code figures message
    list $code $figures [string match "*line 501: '0.5x' is not a number*" $message]
} -result {1 {} 1}

test waveform-32 {a line with two columns fails with no figure} -body {
    lassign [measure [garble short_line 500 { 1.0e-6  0.5 }]] code figures message
    list $code $figures [string match "*line 501: 2 columns*" $message]
} -result {1 {} 1}

test waveform-33 {four columns, as with a separate time column for V02, fail} -body {
    lassign [measure [garble four_columns 0 { 0.0 0.0 0.0 -0.5 }]] code figures message
    list $code $figures [string match "*line 1: 4 columns*" $message]
} -result {1 {} 1}

test waveform-34 {a vector-name header fails with no figure} -body {
    lassign [measure [garble header 0 { time v(v01) v(v02) }]] code figures message
    list $code $figures [string match "*'time' is not a number*" $message]
} -result {1 {} 1}

test waveform-35 {time running back fails with no figure} -body {
    lassign [measure [garble backwards 500 { 1e-9 0.1 0.1 }]] code figures message
    list $code $figures [string match "*runs back*" $message]
} -result {1 {} 1}

test waveform-36 {a single period fails with no figure} -body {
    lassign [synthetic single {-stop 1.5e-6}] code figures message
    list $code $figures [string match "*whole periods*10 needed*" $message]
} -result {1 {} 1}

test waveform-37 {six periods fail for ten and pass for five} -body {
    lassign [synthetic six {-stop 6.5e-6}] code figures
    lassign [measure [file join $folder six.txt] -periods 5] code_five figures_five
    list $code $figures $code_five [figure $figures_five frequency_mhz 4]
} -result {1 {} 0 1.0000}

test waveform-38 {V02 off mid-rail gives the frequency and, as the window of V01 exists, the THD} -body {
    lassign [synthetic v02_off {-offset2 0.6}] code figures message
    list $code [dict keys $figures] [figure $figures frequency_mhz 4] \
        [string match "*V02 never crosses mid-rail*" $message]
} -result {1 {frequency_mhz thd_percent} 1.0000 1}

test waveform-39 {V01 off mid-rail gives no figure} -body {
    lassign [synthetic v01_off {-offset1 -0.6}] code figures message
    list $code $figures [string match "*V01 never crosses mid-rail*" $message]
} -result {1 {} 1}

test waveform-40 {flat outputs give no figure} -body {
    lassign [synthetic flat {-a1 0 -a2 0}] code figures message
    list $code $figures [string match "*V01 never crosses mid-rail*" $message]
} -result {1 {} 1}

test waveform-41 {a garbled option fails} -body {
    lassign [measure [file join $folder clean.txt] -periods ten] code figures message
    list $code $figures [string match "*-periods 'ten' is not a number*" $message]
} -result {1 {} 1}

test waveform-42 {a missing option value fails} -body {
    set code [catch {exec [info nameofexecutable] $script [file join $folder clean.txt] -start 2>@1} output]
    list $code [regexp { = } $output] [string match "*-start needs a value*" $output]
} -result {1 0 1}

# ============================================================================
# Runs that do not oscillate
# ============================================================================

set quiet {startup_us phase_error_deg amplitude_vpp}

# The figures of the list that are printed
proc printed {figures names} {
    set result {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend result $name
        }
    }
    return $result
}

# exp(-10 us / 40 us) = 0.779 over the last ten periods, a decay of 22.1 %
test waveform-51 {a decaying pair prints the frequency alone and names the decay} -body {
    lassign [synthetic decay_40 {-stop 30e-6 -envelope {exp -40e-6}}] code figures message
    list $code [printed $figures $quiet] [figure $figures frequency_mhz 4] \
        [string match "*no oscillation: V01 still decays by 22.1 %*" $message]
} -result {1 {} 1.0000 1}

test waveform-52 {a pair of 0.45 Vpp prints no start-up, phase or amplitude} -body {
    lassign [synthetic pair_045 {-a1 0.45 -a2 0.45}] code figures message
    list $code [printed $figures $quiet] [figure $figures frequency_mhz 4] \
        [string match "*no oscillation: V01 swings 0.45 Vpp, under 0.5 Vpp*" $message]
} -result {1 {} 1.0000 1}

test waveform-53 {a pair of 0.55 Vpp prints start-up, phase and amplitude} -body {
    lassign [synthetic pair_055 {-a1 0.55 -a2 0.55}] code figures
    list $code [printed $figures $quiet] [figure $figures amplitude_vpp 3]
} -result {0 {startup_us phase_error_deg amplitude_vpp} 0.550}

test waveform-54 {0.45 Vpp on V01 alone prints none of the three} -body {
    lassign [synthetic first_045 {-a1 0.45 -a2 1.0}] code figures message
    list $code [printed $figures $quiet] [string match "*V01 swings 0.45 Vpp*" $message]
} -result {1 {} 1}

test waveform-55 {V02 flat at mid-rail prints none of the three} -body {
    lassign [synthetic v02_flat {-a2 0}] code figures message
    list $code [printed $figures $quiet] [figure $figures frequency_mhz 4] \
        [string match "*no oscillation: V02 never crosses mid-rail*" $message]
} -result {1 {} 1.0000 1}

# ============================================================================
# Supply currents
# ============================================================================

set cells {total otra_a otra_b bias}

test waveform-56 {hand calculation: constant currents read 400, 150, 160 and 90 uA} -body {
    lassign [synthetic currents {-currents {{constant 400e-6} {constant 150e-6}
        {constant 160e-6} {constant 90e-6}}} -currents $cells] code figures
    list $code [figure $figures supply_current_ua 3] [figure $figures current_otra_a_ua 3] \
        [figure $figures current_otra_b_ua 3] [figure $figures current_bias_ua 3] \
        [figure $figures current_total_ua 3] [figure $figures phase_error_deg 2]
} -result {0 400.000 150.000 160.000 90.000 none 0.00}

test waveform-57 {a ripple at twice the frequency averages out over whole periods} -body {
    lassign [synthetic current_ripple {-currents {{ripple 300e-6 100e-6 2}}} -currents total] \
        code figures
    set value [dict get $figures supply_current_ua]
    list $code [expr {abs($value / 300.0 - 1.0) < 1e-3 ? "300" : $value}]
} -result {0 300}

# Rising crossings of V01 at whole microseconds put the window at 9 to 19 us
# before 19.5 us. The mean of 200 uA + 20 uA/us t is its value at 14 us,
# 200 + 20 x 14 = 480 uA.
test waveform-58 {hand calculation: a ramp reads its value at the window centre} -body {
    lassign [synthetic current_ramp {-currents {{ramp 200e-6 20.0}}} -currents total -stop 19.5e-6] \
        code figures
    list $code [figure $figures supply_current_ua 3]
} -result {0 480.000}

test waveform-59 {a garbled current field fails with no figure} -body {
    lassign [measure [garble current_garbled 500 { 1.0e-6 0.5 0.5 4.0e-4A 1.5e-4 1.6e-4 9.0e-5 } currents] \
        -currents $cells] code figures message
    list $code $figures [string match "*line 501: '4.0e-4A' is not a number*" $message]
} -result {1 {} 1}

test waveform-60 {a missing current column fails with no figure} -body {
    lassign [measure [file join $folder currents.txt] -currents {total otra_a otra_b bias mirror}] \
        code figures message
    list $code $figures [string match "*line 1: 7 columns, time V01 V02 total otra_a otra_b bias mirror expected*" $message]
} -result {1 {} 1}

test waveform-61 {currents named for a file of three columns fail} -body {
    lassign [measure [file join $folder clean.txt] -currents total] code figures message
    list $code $figures [string match "*line 1: 3 columns*" $message]
} -result {1 {} 1}

test waveform-62 {a current name that is not a lowercase word fails} -body {
    lassign [measure [file join $folder currents.txt] -currents {total OTRA_A otra_b bias}] \
        code figures message
    list $code $figures [string match "*-currents name 'OTRA_A' is not a lowercase word*" $message]
} -result {1 {} 1}

test waveform-63 {a current name given twice fails} -body {
    lassign [measure [file join $folder currents.txt] -currents {total otra_a otra_a bias}] \
        code figures message
    list $code $figures [string match "*-currents names 'otra_a' twice*" $message]
} -result {1 {} 1}

test waveform-64 {a run that does not oscillate still prints its supply current} -body {
    lassign [synthetic currents_small {-a1 0.45 -a2 0.45 -currents {{constant 400e-6}}} \
        -currents total] code figures
    list $code [printed $figures $quiet] [figure $figures supply_current_ua 3]
} -result {1 {} 400.000}

# ============================================================================
# Window ending at -stop
# ============================================================================

# 1 Vpp up to 20 us and 1.5 Vpp after it
test waveform-43 {-stop measures the periods before it} -body {
    lassign [synthetic stepped {-stop 32e-6 -envelope {steps 1.0 20e-6 1.5}} -stop 20e-6] code figures
    lassign [measure [file join $folder stepped.txt]] code_all figures_all
    list $code [figure $figures amplitude_vpp 3] [figure $figures frequency_mhz 4] \
        [figure $figures_all amplitude_vpp 3]
} -result {0 1.000 1.0000 1.500}

test waveform-44 {-stop at or before -start fails} -body {
    lassign [measure [file join $folder clean.txt] -start 10e-6 -stop 10e-6] code figures message
    list $code $figures [string match "*-stop 10e-6 is not after -start 10e-6*" $message]
} -result {1 {} 1}

test waveform-45 {a garbled -stop fails} -body {
    lassign [measure [file join $folder clean.txt] -stop 20us] code figures message
    list $code $figures [string match "*-stop '20us' is not a number*" $message]
} -result {1 {} 1}

test waveform-46 {-stop before ten periods fails} -body {
    lassign [measure [file join $folder clean.txt] -stop 8e-6] code figures message
    list $code $figures [string match "*whole periods*10 needed*" $message]
} -result {1 {} 1}

# A sustained oscillator has no trend in its envelope. A decay of 0.5 %
# a period (tau 200 us) at 1.2 Vpp drifts 4.9 % over ten periods, inside the
# 10 % drift rule, so the run reads as settled although it dies away.
test waveform-slow-decay {a slow decay above 0.5 Vpp prints no start-up time} -body {
    lassign [synthetic slow_decay {-stop 40e-6 -a1 1.2 -a2 1.2 -envelope {exp -200e-6}} -start 1e-6] \
        code figures message
    list $code [figure $figures startup_us 2]
} -result {1 none}

cleanupTests
