# ----------------------------------------------------------------------------
# check_sizes.tcl    Size files and tcleval attributes, read before xschem
# ----------------------------------------------------------------------------

# xschem in batch turns every Tcl error of a size file or of a tcleval
# attribute into a silent '?', so the same files are read here first.
# Usage: tclsh blocks/check_sizes.tcl SCHEMATIC SIZE_FILE...

proc fail {message} {
    puts stderr "sizes: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        fail "$path cannot be read: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# ============================================================================
# Schematic reader
# ============================================================================

# A braced string as xschem reads it: a backslash escapes the next
# character and the first plain close-brace ends the string, so braces
# never nest. Returns {string position-after-it}.
proc braced {text position} {
    set length [string length $text]
    set result ""
    incr position
    while {$position < $length} {
        set character [string index $text $position]
        incr position
        if {$character eq "\\"} {
            append result [string index $text $position]
            incr position
        } elseif {$character eq "\}"} {
            return [list $result $position]
        } elseif {$character ne "\r"} {
            append result $character
        }
    }
    error "a braced string runs to the end of the file"
}

# Instances of a schematic as {symbol properties} pairs. Every record is
# a tag and words up to the end of its line, braced words spanning lines.
proc instances {path} {
    set text [read_text $path]
    set length [string length $text]
    set found {}
    set position 0
    while {$position < $length} {
        set words {}
        while {$position < $length} {
            set character [string index $text $position]
            if {$character eq "\n"} {
                incr position
                break
            }
            if {[string is space $character]} {
                incr position
            } elseif {$character eq "\{"} {
                lassign [braced $text $position] word position
                lappend words $word
            } else {
                regexp -start $position -indices {\S+} $text span
                lappend words [string range $text {*}$span]
                set position [expr {[lindex $span 1] + 1}]
            }
        }
        if {[lindex $words 0] eq "C" && [llength $words] >= 7} {
            lappend found [list [lindex $words 1] [lindex $words 6]]
        }
    }
    return $found
}

# Attributes of a property string as key and value pairs; a value may be
# double-quoted across lines, with \" for a quote inside it
proc attributes {properties} {
    set found [dict create]
    set position 0
    while {[regexp -start $position -indices {([A-Za-z_][A-Za-z0-9_]*)=} $properties match key]} {
        set key [string range $properties {*}$key]
        set position [expr {[lindex $match 1] + 1}]
        if {[string index $properties $position] eq "\""} {
            set value ""
            incr position
            while {$position < [string length $properties]} {
                set character [string index $properties $position]
                incr position
                if {$character eq "\\" && [string index $properties $position] eq "\""} {
                    append value "\""
                    incr position
                } elseif {$character eq "\""} {
                    break
                } else {
                    append value $character
                }
            }
        } else {
            regexp -start $position -indices {\S*} $properties span
            set value [string range $properties {*}$span]
            set position [expr {[lindex $span 1] + 1}]
        }
        dict set found $key $value
    }
    return $found
}

# @NAME tokens replaced by the instance's own attributes, as xschem does
# before it evaluates a format string
proc expand {text attributes} {
    set result ""
    set position 0
    while {[regexp -start $position -indices {@([A-Za-z_][A-Za-z0-9_]*)} $text match name]} {
        append result [string range $text $position [expr {[lindex $match 0] - 1}]]
        set name [string range $text {*}$name]
        if {[dict exists $attributes $name]} {
            append result [dict get $attributes $name]
        } else {
            append result [string range $text {*}$match]
        }
        set position [expr {[lindex $match 1] + 1}]
    }
    return [string cat $result [string range $text $position end]]
}

# ============================================================================
# Size files
# ============================================================================

# Checker variables live in a namespace, so that the size files and the
# attributes find no stray globals
namespace eval checker {
    variable size_files {}
    variable owner [dict create]
    variable failed_call ""
}

# The files are sourced in turn, as xschem does. The file that last set a
# block owns it.
proc load_sizes {size_files} {
    set checker::size_files $size_files
    set known_procs [info procs]
    foreach path $size_files {
        if {![file readable $path]} {
            fail "size file $path cannot be read"
        }
        set before [expr {[info exists ::sizes] ? $::sizes : {}}]
        if {[catch {uplevel #0 [list source $path]} message options]} {
            set where $path
            if {[regexp {\(file "([^"]+)" line (\d+)\)} [dict get $options -errorinfo] -> file line]} {
                set where "$file, in the command from line $line"
            }
            fail "$where: $message"
        }
        if {![info exists ::sizes]} {
            fail "size file $path sets no sizes"
        }
        dict for {block value} $::sizes {
            if {![dict exists $before $block] || [dict get $before $block] ne $value} {
                dict set checker::owner $block $path
            }
        }
    }

    # The first accessor call to fail, the innermost, names the block
    foreach name [info procs] {
        if {$name ni $known_procs} {
            trace add execution $name leave note_failure
        }
    }
}

proc note_failure {command code result operation} {
    if {$code == 1 && $checker::failed_call eq ""} {
        set checker::failed_call $command
    }
}

# ============================================================================
# Values
# ============================================================================

# Every value must be a decimal number above zero, except the keys below.
# Tcl's own number test is not enough, because it takes hexadecimal and
# octal forms that ngspice reads otherwise.
namespace eval checker {
    variable count_keys {fingers ratio units output sense periods coarse_steps bisect_steps}
}

proc is_number {value} {
    return [expr {[regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                  && [string is double -strict $value] && $value > 0}]
}

proc is_count {value least} {
    return [expr {[regexp {^(0|[1-9][0-9]*)$} $value] && $value >= $least}]
}

# Why a value is refused, or "" when it is taken
proc refusal {key value} {
    if {$key eq "type"} {
        return [expr {$value in {nmos pmos} ? "" : "is not nmos or pmos"}]
    }
    if {$key eq "pattern"} {
        return [expr {[regexp {^[A-Z/]*$} $value] ? "" : "holds other than capital letters and /"}]
    }
    if {[string match *dummies $key]} {
        return [expr {[is_count $value 0] ? "" : "is not a whole number of 0 or more"}]
    }
    if {$key in $checker::count_keys || [string match *_units $key]} {
        # A list of counts, or of letters each with its count
        set refused "is not a whole number of 1 or more"
        if {[catch {llength $value} length] || $length == 0} {
            return $refused
        }
        set counts $value
        if {$length % 2 == 0 && [regexp {^[A-Z]$} [lindex $value 0]]} {
            set counts {}
            foreach {letter count} $value {
                if {![regexp {^[A-Z]$} $letter]} {
                    return $refused
                }
                lappend counts $count
            }
        }
        foreach count $counts {
            if {![is_count $count 1]} {
                return $refused
            }
        }
        return ""
    }
    return [expr {[is_number $value] ? "" : "is not a number above zero"}]
}

proc check_values {} {
    dict for {block keys} $::sizes {
        set path [dict get $checker::owner $block]
        if {[catch {dict size $keys}]} {
            fail "$path, block $block: its sizes are not key and value pairs"
        }
        dict for {key value} $keys {
            set reason [refusal $key $value]
            if {$reason ne ""} {
                fail "$path, block $block, key $key: '$value' $reason"
            }
        }
    }
}

# ============================================================================
# Attributes
# ============================================================================

# One tcleval string evaluated as xschem's tclpropeval2 does
proc evaluate {text} {
    regsub {^tcleval\(} $text {} text
    regsub {\)([ \n\t]*)$} $text {\1} text
    set checker::failed_call ""
    uplevel #0 "subst \{$text\}"
}

# Tcl's message, or the block and key that a size lookup missed
proc cause {message} {
    set call $checker::failed_call
    if {![regexp {^key "(.*)" not known in dictionary$} $message -> key] || $call eq ""} {
        return $message
    }
    set block [lindex $call 1]
    if {![dict exists $::sizes $block]} {
        return "no size file defines block $block (read: [join $checker::size_files {, }])"
    }
    if {![dict exists $::sizes $block $key]} {
        return "block $block in [dict get $checker::owner $block] has no key $key"
    }
    return $message
}

# Every tcleval attribute of the schematic and of every schematic below it
# in the same folder, each schematic once
proc check_schematic {schematic} {
    set pending [list $schematic]
    set visited {}
    while {[llength $pending]} {
        set pending [lassign $pending current]
        if {$current in $visited} {
            continue
        }
        lappend visited $current
        if {[catch {instances $current} found]} {
            fail "$current: $found"
        }
        foreach instance $found {
            lassign $instance symbol properties
            if {[file dirname $symbol] eq "."} {
                set below [file join [file dirname $current] [file rootname $symbol].sch]
                if {[file exists $below]} {
                    lappend pending $below
                }
            }

            set attributes [attributes $properties]
            set name [expr {[dict exists $attributes name] ? [dict get $attributes name] : "(unnamed)"}]
            dict for {key value} $attributes {
                if {![string match tcleval(* $value]} {
                    continue
                }
                if {$key eq "format"} {
                    set value [expand $value $attributes]
                }
                if {[catch {evaluate $value} message]} {
                    fail "$current, instance $name, attribute $key: [cause $message]"
                }
            }
        }
    }
}

if {$argc < 2} {
    fail "usage: tclsh blocks/check_sizes.tcl SCHEMATIC SIZE_FILE..."
}
if {![file readable [lindex $argv 0]]} {
    fail "schematic [lindex $argv 0] cannot be read"
}
load_sizes [lrange $argv 1 end]
check_values
check_schematic [lindex $argv 0]
exit 0
