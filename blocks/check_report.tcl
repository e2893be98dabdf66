# ----------------------------------------------------------------------------
# check_report.tcl    Rows of a sign-off report without a value
# ----------------------------------------------------------------------------

# signoff fails a binding row that gets no value at one of its runs, but
# only notes a stretch row without one. This reads the report that
# signoff wrote and fails on either, naming the row and the first run
# that gave no value, as signoff reports it. It judges no figure.
#
#   tclsh blocks/check_report.tcl build/signoff/NAME/report.json
#
# Exit 0 when every row has a value at each run, 1 when a row lacks one,
# and 2 when the report cannot be read.

package require json

set name [file tail [file dirname [lindex $argv 0]]]

proc conclude {line code} {
    puts "check values $::name: $line"
    exit $code
}

proc refuse {reason} {
    conclude "error, $reason" 2
}

proc field {dictionary key where} {
    if {[catch {dict get $dictionary $key} value]} {
        refuse "the report has no '$key' in $where"
    }
    return $value
}

# One row's text, as signoff writes it in a spec item or a stretch note:
# {missing count runs first-run}, measured, no-bench, no-layout or unread
proc classify {text} {
    if {[regexp {(\d+) of (\d+) runs gave no value: at ([^,]+),} $text -> count runs first]} {
        return [list missing $count $runs $first]
    }
    if {[regexp {; \d+ values? from } $text]
            || [regexp {, (sigma|3sigma|mean|sigma/mean) of \d+ samples} $text]} {
        return measured
    }
    if {[regexp {^there is no \[\[bench\]\] named } $text]} {
        return no-bench
    }
    if {[regexp { has no layout yet} $text]} {
        return no-layout
    }
    return unread
}

# Report
if {$argc != 1} {
    puts stderr "usage: tclsh blocks/check_report.tcl build/signoff/NAME/report.json"
    exit 2
}
set path [lindex $argv 0]
if {![file isfile $path]} {
    refuse "$path is missing"
}
set handle [open $path]
set text [read $handle]
close $handle
if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
    refuse "$path cannot be read: [lindex [split $report \n] 0]"
}
set name [field $report name "the report"]
set spec [field [field $report checks "the report"] spec "checks"]

# Binding and own rows are items, stretch rows are notes
set rows {}
foreach item [field $spec items "checks.spec"] {
    set row [field $item name "an item of checks.spec"]
    if {$row ne "corners"} {
        lappend rows $row [field $item text "item $row"]
    }
}
foreach note [field $spec notes "checks.spec"] {
    if {[regexp {^stretch row ([^,]+), [^:]+: (.*)$} $note -> row body]} {
        lappend rows $row $body
    }
}
if {![llength $rows]} {
    refuse "$path holds no row of checks.spec"
}

# Judge
set measured 0
set waiting [dict create no-bench {} no-layout {}]
set missing {}
foreach {row body} $rows {
    set found [classify $body]
    switch [lindex $found 0] {
        measured {
            incr measured
        }
        no-bench - no-layout {
            dict lappend waiting $found $row
        }
        missing {
            lassign $found -> count runs first
            lappend missing "$row: $count of $runs runs gave no value, the first at $first"
        }
        default {
            refuse "row $row reads '$body', which is neither values nor a missing run"
        }
    }
}

if {[llength $missing]} {
    foreach line $missing {
        puts "check values $name: fail ($line)"
    }
    exit 1
}
set summary "$measured rows with a value at every run"
foreach {kind words} {no-bench "no bench yet" no-layout "no layout yet"} {
    set waiting_rows [dict get $waiting $kind]
    if {[llength $waiting_rows]} {
        append summary "; $words: [join $waiting_rows {, }]"
    }
}
conclude "pass ($summary)" 0
