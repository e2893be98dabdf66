# ----------------------------------------------------------------------------
# bench.tcl    Runs a built testbench with stand-in cells in ngspice
# ----------------------------------------------------------------------------

set ::tests_root [file dirname [file dirname [file normalize [info script]]]]

# The deck without its own copies of the named subcircuits
proc deck_without {path cells} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    set skipping 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [lsearch -exact $cells $name] >= 0} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && [regexp -nocase {^\.ends} $line]} {
            set skipping 0
        }
    }
    return $kept
}

# Run DECK with the cells replaced by the stand-ins and extra lines put
# before .end; returns {exit-code figures output}, figures as name value pairs
proc run_bench {run deck cells extra} {
    set folder [file join $::tests_root build tests $run]
    file mkdir $folder
    set lines [deck_without [file join $::tests_root $deck] $cells]
    set end [lsearch -regexp $lines {^\.end\s*$}]
    if {$end < 0} {
        error "deck $deck has no .end"
    }
    set lines [linsert $lines $end {*}[split $extra \n]]
    set path [file join $folder deck.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set code [catch {exec ngspice -b $path 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc read_file {path} {
    set handle [open [file join $::tests_root $path]]
    set text [read $handle]
    close $handle
    return $text
}

# Figures rounded to a given number of decimals
proc rounded {figures digits} {
    set result {}
    foreach {name value} $figures {
        lappend result $name [format %.${digits}f $value]
    }
    return $result
}

# Names of the figures that the rows of CONFIG (and the files it includes)
# read from BENCH. A figure line that does not parse, or a bench that no row
# reads, is an error.
proc row_figures {config bench} {
    set text [read_file $config]
    foreach {line path} [regexp -all -inline -line {^include\s*=\s*"([^"]+)"\s*$} $text] {
        append text \n [read_file $path]
    }
    set names {}
    foreach line [split $text \n] {
        if {![regexp {^\s*figure\s*=} $line]} {
            continue
        }
        if {![regexp {^\s*figure\s*=\s*"([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)"\s*(#.*)?$} $line -> owner name]} {
            error "$config: figure line not understood: [string trim $line]"
        }
        if {$owner eq $bench} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "$config: no row reads a figure of bench $bench"
    }
    return [lsort -unique $names]
}

# Figures that a row of CONFIG reads from BENCH but the run did not print
proc unprinted {config bench figures} {
    set missing {}
    foreach name [row_figures $config $bench] {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    return $missing
}
