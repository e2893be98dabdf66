# ----------------------------------------------------------------------------
# inputs.test    Bad inputs stop make with their cause named
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Tracked sources; without git the list is empty and every test fails
set sources {}
if {![catch {exec git -C $root ls-files} listing]} {
    set sources [split $listing \n]
}

# A copy of the tracked sources in build/tests/inputs/NAME
proc scratch_copy {name} {
    global root sources
    if {![llength $sources]} {
        error "no tracked sources: git ls-files failed in $root"
    }
    set folder [file join $root build tests inputs $name]
    file delete -force $folder
    foreach path $sources {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    return $folder
}

proc read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# Replace exactly one match of PATTERN in a file of the copy
proc damage {folder path pattern replacement} {
    set full [file join $folder $path]
    set text [read_binary $full]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "$path: '$pattern' does not match once"
    }
    set handle [open $full wb]
    puts -nonewline $handle $text
    close $handle
}

# Sources of the copy, other than the damaged one, that are missing or differ
# from the tree
proc lost_files {folder damaged} {
    global root sources
    set lost {}
    foreach path $sources {
        if {$path eq $damaged} {
            continue
        }
        set copy [file join $folder $path]
        if {![file isfile $copy] || [read_binary $copy] ne [read_binary [file join $root $path]]} {
            lappend lost $path
        }
    }
    return $lost
}

# make in a copy with extra environment; returns {exit-status output}, the
# status -1 when make could not be run. The calling make's flags are dropped,
# so that its jobs and variables stay out of the copy.
proc run_make {folder environment args} {
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL {*}$environment make -C $folder {*}$args]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code 2] $output]
    }
    return [list -1 "$output ($error_code)"]
}

# Size files

test inputs-1 {a key deleted from the OTRA size file names the key and the file} -body {
    set path blocks/otra/sizes.tcl
    set folder [scratch_copy otra_key]
    damage $folder $path {^    source_w +16\n} ""
    lassign [run_make $folder {} build/netlist/otra.spice] status output
    list [expr {$status > 0}] \
        [string match "*block otra in $path has no key source_w*" $output] \
        [file exists [file join $folder build netlist otra.spice]] \
        [lost_files $folder $path]
} -result {1 1 0 {}}

test inputs-2 {a missing close-brace in the oscillator size file gives Tcl's error} -body {
    set path blocks/quadrature_oscillator/sizes.tcl
    set folder [scratch_copy oscillator_brace]
    damage $folder $path {^(    c4 +\S+\n)\}\n} {\1}
    lassign [run_make $folder {} build/bench/quadrature_oscillator_tb_ideal.spice] status output
    list [expr {$status > 0}] \
        [string match "*$path, in the command from line *: missing close-brace*" $output] \
        [file exists [file join $folder build bench quadrature_oscillator_tb_ideal.spice]] \
        [lost_files $folder $path]
} -result {1 1 0 {}}

# Process kit

test inputs-3 {make PDK=nokit is refused by name before any tool runs} -body {
    set folder [scratch_copy pdk_nokit]
    lassign [run_make $folder {} PDK=nokit] status output
    list [expr {$status > 0}] \
        [string match "*PDK=nokit is refused*" $output] \
        [file exists [file join $folder build]] \
        [lost_files $folder ""]
} -result {1 1 0 {}}

test inputs-4 {an empty PDK_ROOT names the first kit file missing, for make and make test} -body {
    set folder [scratch_copy empty_pdk_root]
    set kit [file join $folder build empty_kit]
    file mkdir $kit
    set found {}
    foreach goal {all test} {
        lassign [run_make $folder [list PDK_ROOT=$kit] $goal] status output
        lappend found [expr {$status > 0}] \
            [string match "*PDK_ROOT=$kit *$kit/ihp-sg13g2/libs.tech/xschem/xschemrc is missing*" $output]
    }
    lappend found [glob -nocomplain -tails -directory [file join $folder build] *] \
        [lost_files $folder ""]
} -result {1 1 1 1 empty_kit {}}

# Layout script

test inputs-5 {a deleted layout script is named by make} -body {
    set path blocks/primitives/layout.tcl
    set folder [scratch_copy layout_script]
    file delete [file join $folder $path]
    lassign [run_make $folder {} build/gds/mirror_nmos.gds] status output
    list [expr {$status > 0}] \
        [string match "*$path is missing*" $output] \
        [file exists [file join $folder build gds mirror_nmos.gds]] \
        [lost_files $folder $path]
} -result {1 1 0 {}}

test inputs-6 {a layout script that writes no GDS fails} -body {
    set path blocks/primitives/layout.tcl
    set folder [scratch_copy layout_empty]
    set handle [open [file join $folder $path] w]
    puts $handle "exit 0"
    close $handle
    lassign [run_make $folder {} build/gds/mirror_nmos.gds] status output
    list [expr {$status > 0}] \
        [string match "*Magic wrote no build/gds/mirror_nmos.gds*" $output] \
        [lost_files $folder $path]
} -result {1 1 {}}

cleanupTests
