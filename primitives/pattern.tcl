# ----------------------------------------------------------------------------
# pattern.tcl    Placement pattern strings: rows of letters, D for dummy
# ----------------------------------------------------------------------------

namespace eval primitives::pattern {}

# Rows are separated by '/' or white space; every row has the same length.
proc primitives::pattern::rows {pattern} {
    set rows {}
    foreach row [split [string map {/ " "} $pattern] " \t\n"] {
        if {$row eq ""} {
            continue
        }
        if {![regexp {^[A-Z]+$} $row]} {
            error "pattern: row '$row' holds a character other than A to Z"
        }
        lappend rows [split $row ""]
    }
    if {[llength $rows] == 0} {
        error "pattern: '$pattern' holds no row"
    }
    set length [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $length} {
            error "pattern: rows of unequal length in '$pattern'"
        }
    }
    return $rows
}

# Letters other than D, in alphabetical order
proc primitives::pattern::letters {rows} {
    set found {}
    foreach row $rows {
        foreach letter $row {
            if {$letter ne "D" && [lsearch -exact $found $letter] < 0} {
                lappend found $letter
            }
        }
    }
    return [lsort $found]
}

proc primitives::pattern::count {rows letter} {
    set total 0
    foreach row $rows {
        foreach cell $row {
            if {$cell eq $letter} {
                incr total
            }
        }
    }
    return $total
}

# Centroid of one letter in slot units, as {column row}
proc primitives::pattern::centroid {rows letter} {
    set sum_x 0.0
    set sum_y 0.0
    set total 0
    set y 0
    foreach row $rows {
        set x 0
        foreach cell $row {
            if {$cell eq $letter} {
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
                incr total
            }
            incr x
        }
        incr y
    }
    if {$total == 0} {
        error "pattern: letter $letter is not placed"
    }
    return [list [expr {$sum_x / $total}] [expr {$sum_y / $total}]]
}

# One row holding each letter's count, spread evenly and mirrored about
# the centre, with the given number of dummies at both ends. A count list
# such as {A 2 B 4} gives DBABBABD with one dummy. Where the counts
# cannot be mirrored (two odd counts), the middle slots take the odd
# letters in order and the centroids differ by a fraction of a slot.
proc primitives::pattern::mirrored {counts dummies} {
    set half {}
    set middle {}
    set remaining {}
    foreach {letter number} $counts {
        if {![string is integer -strict $number] || $number < 1} {
            error "pattern: count of $letter must be a positive integer"
        }
        if {$number % 2} {
            lappend middle $letter
        }
        lappend remaining $letter [expr {$number / 2}]
    }
    set left [spread $remaining]
    set row [concat $left $middle [lreverse $left]]
    set ends [lrepeat $dummies D]
    if {$dummies == 0} {
        set ends {}
    }
    return [join [concat $ends $row $ends] ""]
}

# Letters spread so that each appears at even intervals
proc primitives::pattern::spread {counts} {
    set total 0
    foreach {letter number} $counts {
        incr total $number
    }
    set slots {}
    set placed [dict create]
    foreach {letter number} $counts {
        dict set placed $letter 0
    }
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set best_lag 0.0
        foreach {letter number} $counts {
            if {[dict get $placed $letter] >= $number} {
                continue
            }
            set due [expr {($slot + 1.0) * $number / $total}]
            set lag [expr {$due - [dict get $placed $letter]}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $letter
                set best_lag $lag
            }
        }
        lappend slots $best
        dict incr placed $best
    }
    return $slots
}

# Mirror pattern: the given one, or one row where A holds the reference
# fingers and B, C and on hold ratio times as many each
proc primitives::pattern::mirror {pattern fingers ratio dummies} {
    if {$pattern ne ""} {
        return $pattern
    }
    set counts [list A $fingers]
    set letter B
    foreach each $ratio {
        if {![string is integer -strict $each] || $each < 1} {
            error "pattern: mirror ratio must be a list of positive integers"
        }
        lappend counts $letter [expr {$each * $fingers}]
        set letter [format %c [expr {[scan $letter %c] + 1}]]
    }
    return [mirrored $counts $dummies]
}

# Pair pattern: the given one, or one row of FINGERS each of A and B,
# mirrored about its centre
proc primitives::pattern::pair {pattern fingers dummies} {
    return [mirror $pattern $fingers 1 $dummies]
}
