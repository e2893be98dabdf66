# ----------------------------------------------------------------------------
# draw.tcl    Draws one primitive as .mag and GDS, for the tests
# ----------------------------------------------------------------------------

lappend auto_path [file join $env(ROOT) primitives]
package require primitives

set code [catch {
    set result [primitives::$env(PRIMITIVE)::draw case {*}$env(OPTIONS)]
    puts "result value $result"
    load case
    select top cell
    gds write [file join [pwd] case.gds]
    save [file join [pwd] case.mag]
} message]
if {$code} {
    puts "result error $message"
}
exit 0
