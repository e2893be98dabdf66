# ----------------------------------------------------------------------------
# thick_oxide.tcl    Thick-oxide areas Magic writes for one primitive
# ----------------------------------------------------------------------------

lappend auto_path [file join $env(ROOT) primitives]
package require primitives

set code [catch {
    set result [primitives::$env(PRIMITIVE)::draw case {*}$env(OPTIONS)]
    load case
    lassign [dict get $result bbox] x0 y0 x1 y1
    box values [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x1 + 1}] [expr {$y1 + 1}]
    feedback clear
    cif see THKOX
    set areas {}
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
        lappend areas [box values]
    }
    puts "result areas $areas"
} message]
if {$code} {
    puts "result error $message"
}
exit 0
