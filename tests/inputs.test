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

# A command's exit status and output, the status -1 when it could not be
# run. Tcl's own line for a non-zero exit is dropped.
proc run_command {command} {
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code 2] $output]
    }
    return [list -1 "$output ($error_code)"]
}

# make in a copy with extra environment. The calling make's flags are
# dropped, so that its jobs and variables stay out of the copy.
proc run_make {folder environment args} {
    run_command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL {*}$environment make -C $folder {*}$args]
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

# Size values: a size file that Tcl reads without error may still hold a
# value that xschem would write into the netlist

# make of one bias netlist from a copy whose bias block has one line changed
proc bias_value {name pattern replacement} {
    set path blocks/otra/sizes.tcl
    set folder [scratch_copy $name]
    damage $folder $path $pattern $replacement
    lassign [run_make $folder {} build/netlist/bias.spice] status output
    set netlist [file join $folder build netlist bias.spice]
    list $status $output [expr {[file exists $netlist] ? [read_binary $netlist] : ""}] [lost_files $folder $path]
}

test inputs-7 {a letter O for a zero in a length is refused with the block, file, key and value} -body {
    lassign [bias_value letter_in_number {^(    nmos_l +)4\.0$} {\14.O}] status output netlist lost
    list [expr {$status > 0}] \
        [string match "*sizes: blocks/otra/sizes.tcl, block bias, key nmos_l: '4.O' is not a number above zero*" $output] \
        $netlist $lost
} -result {1 1 {} {}}

test inputs-8 {a negative width is refused} -body {
    lassign [bias_value negative_width {^(    nmos_w +)5\.0$} {\1-5.0}] status output netlist lost
    list [expr {$status > 0}] \
        [string match "*sizes: blocks/otra/sizes.tcl, block bias, key nmos_w: '-5.0' is not a number above zero*" $output] \
        $netlist $lost
} -result {1 1 {} {}}

test inputs-9 {a count of 2.5 is refused} -body {
    lassign [bias_value half_count {^(    res_units +)8$} {\12.5}] status output netlist lost
    list [expr {$status > 0}] \
        [string match "*sizes: blocks/otra/sizes.tcl, block bias, key res_units: '2.5' is not a whole number of 1 or more*" $output] \
        $netlist $lost
} -result {1 1 {} {}}

test inputs-10 {the smallest number that the size files use, 1e-18, reaches the netlist} -body {
    lassign [bias_value smallest_number {^(    nmos_l +)4\.0$} {\11e-18}] status output netlist lost
    list $status [regexp { l=1e-18u } $netlist] $lost
} -result {0 1 {}}

# The value rules alone, on the mirror_nmos block of the primitives size
# file: each bound just inside and just past
proc mirror_values {name pattern replacement} {
    set path blocks/primitives/sizes.tcl
    set folder [scratch_copy $name]
    damage $folder $path $pattern $replacement
    set command [list [info nameofexecutable] [file join $folder blocks check_sizes.tcl] \
        [file join $folder blocks primitives mirror_nmos.sch] [file join $folder $path]]
    lassign [run_command $command] status output
    list $status [string map [list $folder/ ""] [string trim $output]] [lost_files $folder $path]
}

set mirror_nmos {^(    w +)2\.0(\n    l +4\.0\n    fingers +)2(\n    ratio +2\n    dummies +)1$}

test inputs-11 {a width of 1e-18, a count of 1 and dummies of 0 are taken} -body {
    mirror_values least_values $mirror_nmos {\11e-18\21\30}
} -result {0 {} {}}

test inputs-12 {a width of 0, a count of 0 and dummies of -1 are refused} -body {
    list [mirror_values zero_width $mirror_nmos {\10\22\31}] \
        [mirror_values zero_count $mirror_nmos {\12.0\20\31}] \
        [mirror_values negative_dummies $mirror_nmos {\12.0\22\3-1}]
} -result [list \
    {1 {sizes: blocks/primitives/sizes.tcl, block mirror_nmos, key w: '0' is not a number above zero} {}} \
    {1 {sizes: blocks/primitives/sizes.tcl, block mirror_nmos, key fingers: '0' is not a whole number of 1 or more} {}} \
    {1 {sizes: blocks/primitives/sizes.tcl, block mirror_nmos, key dummies: '-1' is not a whole number of 0 or more} {}}]

test inputs-14 {a unit count that the oscillator schematic does not draw stops its netlist, naming the resistor} -body {
    set path blocks/quadrature_oscillator/sizes.tcl
    set folder [scratch_copy oscillator_units]
    damage $folder $path {^(dict set sizes rppd_r5a \{\n    w +\S+\n    l +\S+\n    units +)10$} {\19}
    lassign [run_make $folder {} build/netlist/quadrature_oscillator.spice] status output
    list [expr {$status > 0}] [string match "*rppd_r5a_units_not_10*" $output] \
        [file exists [file join $folder build netlist quadrature_oscillator.spice]] \
        [lost_files $folder $path]
} -result {1 1 0 {}}

test inputs-13 {a negative width stops the layout before Magic draws it} -body {
    set path blocks/primitives/sizes.tcl
    set folder [scratch_copy layout_width]
    damage $folder $path $::mirror_nmos {\1-2.0\22\31}
    lassign [run_make $folder {} build/gds/mirror_nmos.gds] status output
    list [expr {$status > 0}] \
        [string match "*sizes: $path, block mirror_nmos, key w: '-2.0' is not a number above zero*" $output] \
        [file exists [file join $folder build gds mirror_nmos.gds]] \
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
