# ----------------------------------------------------------------------------
# all.tcl    Runs every tcltest suite and counts the results
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Listed misses: a test name and its reason on each line
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set name [lindex [split $line] 0]
        dict set misses $name [string trim [string range $line [string length $name] end]]
    }
    close $handle
    return $misses
}

set misses [read_misses [file join $here misses]]
set passed {}
set failed {}
set broken {}

foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    puts "== $name"
    catch {exec [info nameofexecutable] $suite -verbose pe 2>@1} output
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            lappend passed $test
            incr found
            continue
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failed $test
            incr found
        }
        puts $line
    }

    # A suite that stops before its summary, or runs no test, is broken
    if {$found == 0 || ![regexp {Total\s+(\d+)} $output -> total] || $total != $found} {
        lappend broken $name
        puts "suite $name did not run to its end"
    }
}

set unlisted {}
foreach test $failed {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test ([dict get $misses $test])"
    } else {
        lappend unlisted $test
    }
}
set stale {}
dict for {test reason} $misses {
    if {$test ni $failed} {
        lappend stale $test
        puts "listed miss $test did not fail: take it off tests/misses"
    }
}
foreach suite $broken {
    lappend failed $suite
    lappend unlisted $suite
}

puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] || [llength $stale] ? 1 : 0}]
