# ----------------------------------------------------------------------------
# magic.tcl    Runs Magic in batch for the layout tests
# ----------------------------------------------------------------------------

set ::tests_root [file dirname [file dirname [file normalize [info script]]]]
set ::magic_rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Run SCRIPT in Magic from FOLDER with extra environment; returns
# {exit-code output}
proc run_magic {folder script {environment {}}} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    set code [catch {exec env PDK=ihp-sg13g2 {*}[lmap {name value} $environment {string cat $name = $value}] \
        magic -dnull -noconsole -rcfile $::magic_rc $script </dev/null 2>@1} output]
    cd $here
    return [list $code $output]
}

# Draw one primitive with OPTIONS through tests/cases/draw.tcl; returns
# {results path-of-case.mag}
proc draw_case {run primitive options} {
    set folder [file join $::tests_root build tests $run]
    file delete -force $folder
    lassign [run_magic $folder [file join $::tests_root tests cases draw.tcl] \
        [list ROOT $::tests_root PRIMITIVE $primitive OPTIONS $options]] code output
    return [list [results $output] [file join $folder case.mag]]
}

# Lines "result NAME VALUE" printed by a case script, as a dictionary
proc results {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^result (\S+) (.*)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Rectangles of one layer in a saved .mag file, in um
proc mag_rects {path layer} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rects {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * 0.005}}]
        }
    }
    return $rects
}

# Least edge-to-edge distance between separate rectangles, in um
proc least_spacing {rects} {
    set least ""
    foreach a $rects {
        foreach b $rects {
            if {$a eq $b} {
                continue
            }
            lassign $a ax0 ay0 ax1 ay1
            lassign $b bx0 by0 bx1 by1
            set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
            set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
            set distance [expr {hypot($dx, $dy)}]
            if {$least eq "" || $distance < $least} {
                set least $distance
            }
        }
    }
    return $least
}

proc count_uses {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all -line {^use } $text]
}
