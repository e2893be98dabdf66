# ----------------------------------------------------------------------------
# draw_gds.tcl    Draws one primitive as GDS, for checks.test
# ----------------------------------------------------------------------------

lappend auto_path [file join $env(ROOT) primitives]
package require primitives

set code [catch {
    set result [primitives::$env(PRIMITIVE)::draw case {*}$env(OPTIONS)]
    puts "result value $result"
    load case
    select top cell
    gds write [file join [pwd] case.gds]
} message]
if {$code} {
    puts "result error $message"
}
exit 0
